"""Hold bench figures"""

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402
import hold  # noqa: E402
import pump_pulses  # noqa: E402
import simulate  # noqa: E402

CASES = Path(__file__).parent / "cases"
VCTRL = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]

# Ring speed and unit pump current at each extreme, against the straight corner
SPEED = {-40.0: 1.06, 125.0: 0.95}
UNIT_A = {-40.0: 1.25e-6, 125.0: 1.125e-6}


def straight(low_hz, high_hz):
    """A band rising linearly from low_hz at 0.6 V to high_hz at 1.1 V."""
    slope = (high_hz - low_hz) / 0.5
    return [low_hz + slope * (v - 0.6) for v in VCTRL]


# Lock voltage

def test_lock_voltage_inside_and_beyond_the_curve():
    freq = straight(500e6, 700e6)
    assert hold.lock_voltage(VCTRL, freq, 600e6) == pytest.approx(0.85)
    assert hold.lock_voltage(VCTRL, freq, 780e6) == pytest.approx(1.3)
    assert hold.lock_voltage(VCTRL, freq, 420e6) == pytest.approx(0.4)


def test_lock_voltage_fails_on_a_curve_that_does_not_rise():
    with pytest.raises(blocks.BenchError):
        hold.lock_voltage(VCTRL, [500e6, 520e6, 510e6, 530e6, 540e6, 550e6, 560e6, 570e6], 515e6)


# Gain factor

def test_gain_factor_is_the_moved_product_over_the_calibrated_one():
    cold = {"icp_ua": 20.0, "gain_mhz_v": 888.0}
    hot = {"icp_ua": 18.1, "gain_mhz_v": 640.0}
    forward = hold.gain_factor(cold, hot)
    print(f"forward {forward:.4f}, reverse {hold.gain_factor(hot, cold):.4f}")
    assert forward == pytest.approx(18.1 * 640.0 / (20.0 * 888.0), rel=1e-12)
    assert forward == pytest.approx(0.6523, abs=1e-4)
    assert hold.gain_factor(hot, cold) == pytest.approx(1 / forward, rel=1e-12)


@pytest.mark.parametrize("garbled", [{}, {"icp_ua": 20.0}, {"icp_ua": float("nan"), "gain_mhz_v": 888.0},
                                     {"icp_ua": "20", "gain_mhz_v": 888.0}, {"icp_ua": 0.0, "gain_mhz_v": 888.0},
                                     {"icp_ua": 20.0, "gain_mhz_v": -888.0}, {"icp_ua": True, "gain_mhz_v": 1.0},
                                     None])
def test_gain_factor_fails_on_a_missing_or_garbled_figure(garbled):
    good = {"icp_ua": 20.0, "gain_mhz_v": 888.0}
    with pytest.raises(blocks.BenchError):
        hold.gain_factor(good, garbled)
    with pytest.raises(blocks.BenchError):
        hold.gain_factor(garbled, good)


# Worst case

def test_the_least_and_the_most_are_picked_in_either_order():
    cases = [{"n": 12, "gain_factor": 0.81}, {"n": 20, "gain_factor": 1.24}, {"n": 16, "gain_factor": 0.93}]
    for ordered in (cases, cases[::-1]):
        assert hold.extreme_case(ordered, "gain_factor")["n"] == 12
        assert hold.extreme_case(ordered, "gain_factor", most=True)["n"] == 20


def test_a_missing_or_garbled_value_fails_the_pick():
    with pytest.raises(blocks.BenchError):
        hold.extreme_case([], "margin_v")
    for bad in (None, float("nan"), "0.01"):
        with pytest.raises(blocks.BenchError):
            hold.extreme_case([{"n": 12, "margin_v": 0.02}, {"n": 13, "margin_v": bad}], "margin_v")


# Near-lock fractions

def test_fractions_are_read_for_up_and_dn():
    assert hold.near_fractions({"up": 0.98, "dn": 1.01}, 17) == {"up": 0.98, "dn": 1.01}


@pytest.mark.parametrize("result", [{"up": 0.98}, {"up": 0.98, "dn": float("nan")}, {"up": 0.0, "dn": 1.0},
                                    {"up": 1.3, "dn": 1.0}, {"up": "0.98", "dn": 1.0}, None])
def test_missing_or_garbled_fractions_fail(result):
    with pytest.raises(blocks.BenchError):
        hold.near_fractions(result, 17)


# Fractions between simulated codes

ENDS = {12: {"up": 0.98, "dn": 0.97}, 22: {"up": 1.00, "dn": 0.95}}


def test_fractions_between_the_ends_lie_on_the_line_of_each_sign():
    fractions = hold.interpolated_fractions(ENDS, range(12, 23))
    print({code: (round(legs["up"], 4), round(legs["dn"], 4)) for code, legs in fractions.items()})
    assert sorted(fractions) == list(range(12, 23))
    assert fractions[17] == pytest.approx({"up": 0.99, "dn": 0.96}, abs=1e-12)
    assert fractions[14] == pytest.approx({"up": 0.984, "dn": 0.966}, abs=1e-12)
    assert fractions[12] == ENDS[12] and fractions[22] == ENDS[22]


def test_a_middle_run_splits_the_line():
    simulated = {**ENDS, 16: {"up": 0.95, "dn": 0.97}}
    fractions = hold.interpolated_fractions(simulated, [13, 16, 20])
    assert fractions[13] == pytest.approx({"up": 0.9725, "dn": 0.97}, abs=1e-12)
    assert fractions[20] == pytest.approx({"up": 0.9833333333, "dn": 0.9566666667}, abs=1e-9)


def test_codes_in_either_order_give_the_same_fractions():
    codes = [12, 15, 19, 22]
    forward = hold.interpolated_fractions(ENDS, codes)
    reverse = hold.interpolated_fractions(dict(reversed(list(ENDS.items()))), codes[::-1])
    assert forward == reverse
    assert forward[15] == pytest.approx({"up": 0.986, "dn": 0.964}, abs=1e-12)


def test_one_code_alone_keeps_its_own_run():
    assert hold.interpolated_fractions({16: {"up": 0.99, "dn": 0.98}}, [16]) == {16: {"up": 0.99, "dn": 0.98}}
    assert hold.line_codes([16]) == [16]
    assert hold.line_departure({16: {"up": 0.99, "dn": 0.98}}, [16]) == 0.0


@pytest.mark.parametrize("simulated, codes", [({12: ENDS[12], 17: {"up": 0.99, "dn": 0.96}}, range(12, 23)),
                                              ({17: {"up": 0.99, "dn": 0.96}, 22: ENDS[22]}, range(12, 23)),
                                              ({}, [16]),
                                              (ENDS, [11, 16])])
def test_a_code_past_the_simulated_ends_fails(simulated, codes):
    with pytest.raises(blocks.BenchError):
        hold.interpolated_fractions(simulated, codes)


def test_the_middle_code_is_the_nearest_to_the_centre_in_either_order():
    assert hold.line_codes([14, 15, 16, 18, 19, 20]) == [14, 16, 20]
    assert hold.line_codes([20, 19, 18, 16, 15, 14]) == [14, 16, 20]
    assert hold.line_codes(range(12, 23)) == [12, 17, 22]
    assert hold.line_codes([13, 21, 14]) == [13, 14, 21]
    assert hold.line_codes([15, 16]) == [15, 16]
    with pytest.raises(blocks.BenchError):
        hold.line_codes([])


def test_the_departure_is_the_middle_codes_distance_from_the_end_line():
    simulated = {**ENDS, 17: {"up": 0.99, "dn": 0.968}}
    assert hold.line_departure(simulated, [22, 17, 12]) == pytest.approx(0.008, abs=1e-12)
    simulated[17] = {"up": 0.983, "dn": 0.96}
    assert hold.line_departure(simulated, [12, 17, 22]) == pytest.approx(0.007, abs=1e-12)


# Bench flow on straight bands

def straight_document():
    data = json.loads((CASES / "corner_straight.json").read_text())
    data["bands"] = [{"band": entry["band"], "vctrl": VCTRL,
                      "freq_hz": np.interp(VCTRL, entry["vctrl"], entry["freq_hz"]).tolist()}
                     for entry in data["bands"]]
    return data


class FakeSetup:
    corner = "straight"
    process = "tt"
    vdd = 1.8
    temp = 27.0
    includes = [Path("cells.spice")]

    def __init__(self, corner="straight", folder=None):
        self.folder = folder

    def header(self, temp, vdd):
        return Path(f"header_{temp:g}_{vdd:g}.spice")


def sparse_bands(document):
    """Bands 0 to 3 twice as far apart as the straight corner's, and bands 4 to 7 far above 1 GHz.

    No search then keeps band 4, so none sets bit 0 on top of it (band 5) or goes on to band 7.
    """
    bands = document["bands"]
    fast = bands[7]["freq_hz"]
    for band in range(4):
        bands[band]["freq_hz"] = list(bands[2 * band]["freq_hz"])
    for band in range(4, 8):
        bands[band]["freq_hz"] = [(1.2 + 0.1 * band) * value for value in fast]
    return document


def fake_bench(monkeypatch, speed=SPEED, fractions=None, reshape=None):
    """Stand-ins for the ring, static, pump and pulse runs, which record their calls."""
    calls = {"ring": [], "pump": [], "pulses": []}
    document = straight_document()
    if reshape is not None:
        document = reshape(document)

    def ring_curve(setup, band, temp, vdd, folder, points):
        calls["ring"].append((temp, band))
        freq = speed[temp] * np.interp(points, VCTRL, document["bands"][band]["freq_hz"])
        return {"band": band, "vctrl": list(points), "freq_hz": freq.tolist(), "drift_pct": 0.0,
                "taps": dict(document["taps"])}

    def taps_and_filter(setup, folder, temp, vdd):
        return dict(document["taps"]), dict(document["filter"])

    def pump_currents(setup, folder, trims, temp, vdd):
        calls["pump"].append((temp, list(trims)))
        rows = [[UNIT_A[temp] * code] * len(blocks.PUMP_VCTRL) for code in trims]
        return {"vctrl": list(blocks.PUMP_VCTRL), "trim": list(trims), "up_a": rows, "dn_a": rows,
                "boost_up_a": [[3 * value for value in row] for row in rows],
                "boost_dn_a": [[3 * value for value in row] for row in rows]}

    def measure_delivered(header, includes, vdd, code, pump, vmid, folder, boosted=True):
        calls["pulses"].append((vdd, code))
        assert boosted is False
        if callable(fractions):
            return fractions(vdd, code)
        return dict(fractions or {"up": 0.97, "dn": 0.99})

    monkeypatch.setattr(hold, "Setup", FakeSetup)
    monkeypatch.setattr(hold, "ring_curve", ring_curve)
    monkeypatch.setattr(hold, "taps_and_filter", taps_and_filter)
    monkeypatch.setattr(hold, "pump_currents", pump_currents)
    monkeypatch.setattr(pump_pulses, "measure_delivered", measure_delivered)
    return calls


def figures(text, name):
    return [float(line.split("=")[1]) for line in text.splitlines() if line.startswith(f"{name} =")]


def test_a_band_that_no_calibration_asks_for_is_not_simulated(monkeypatch, tmp_path, capsys):
    calls = fake_bench(monkeypatch, reshape=sparse_bands)
    assert hold.main(["--corner", "straight", "--dir", str(tmp_path), "--jobs", "1"]) == 0
    text = capsys.readouterr().out
    print(text)
    assert len(calls["ring"]) == len(set(calls["ring"]))
    assert not any(band in (5, 7) for _, band in calls["ring"])
    assert "left out as no calibration asks for them: band 5 cold, band 7 cold, band 5 hot, band 7 hot" in text


def test_each_band_asked_for_is_simulated_once_and_the_moved_loop_is_printed(monkeypatch, tmp_path, capsys):
    calls = fake_bench(monkeypatch)
    assert hold.main(["--corner", "straight", "--dir", str(tmp_path), "--jobs", "1"]) == 0
    text = capsys.readouterr().out
    print(text)

    # Each band once, and every picked band at both extremes
    assert len(calls["ring"]) == len(set(calls["ring"]))
    for name, (temp, _) in hold.EXTREMES.items():
        document = json.loads((tmp_path / f"corner_{name}.json").read_text())
        assert document["generated_by"].startswith("python3 benches/hold.py")
        assert sorted(entry["band"] for entry in document["bands"]) == sorted(
            band for simulated, band in calls["ring"] if simulated == temp)
    for line in text.splitlines():
        if ": hold N = " in line:
            band = int(line.split("band ")[1].split(",")[0])
            assert all((temp, band) in calls["ring"] for temp, _ in hold.EXTREMES.values())

    # One static run at each extreme, and at most one pulse run at each code and extreme
    assert sorted(temp for temp, _ in calls["pump"]) == sorted(temp for temp, _ in hold.EXTREMES.values())
    assert len(calls["pulses"]) == len(set(calls["pulses"]))

    # A straight ring and a pump that follows the extreme give one factor each way
    bandwidths, margins, factors = figures(text, "bw_mhz"), figures(text, "pm_deg"), figures(text, "gain_factor")
    assert len(bandwidths) == len(margins) == len(factors) >= 2 * len(blocks.N_VALUES)
    forward = 0.9 * 0.95 / 1.06
    assert sorted({round(value, 4) for value in factors}) == [round(forward, 4), round(1 / forward, 4)]
    assert figures(text, "gain_factor_least") == [pytest.approx(forward, abs=1e-4)]
    assert figures(text, "gain_factor_most") == [pytest.approx(1 / forward, abs=1e-4)]
    assert all(0.5 < value < 5 for value in bandwidths)
    assert len(figures(text, "hold_margin_mv")) == 1
    assert len(figures(text, "bench_cpu_min")) == 1


def test_the_moved_bandwidth_is_the_models_at_the_other_extreme(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch)
    assert hold.main(["--corner", "straight", "--dir", str(tmp_path), "--jobs", "1"]) == 0
    text = capsys.readouterr().out
    log = [line for line in text.splitlines() if ": loop N = 20, cold to hot (curves)" in line]
    assert len(log) == 1
    band = int(log[0].split("band ")[1].split(",")[0])
    trim = int(log[0].split("trim ")[1].split(",")[0])

    # Redo the case at 125 C by hand: straight band at 0.95 of its rate, Icp 1.125 uA a code at 0.97 and 0.99
    model = simulate.load_model()
    document = straight_document()
    icp = UNIT_A[125.0] * trim * 0.5 * (0.97 + 0.99)
    freq = np.asarray(document["bands"][band]["freq_hz"]) * SPEED[125.0]
    slope = float(np.polyfit(VCTRL, freq, 1)[0])
    values = document["filter"]
    expected = model.LoopGain(icp, 2 * math.pi * slope, values["r1"], values["c1"], values["c2"], 20).figures()
    print(log[0], f"expected {expected['bw_mhz']:.4f} MHz")
    index = [line for line in text.splitlines() if ": loop N = " in line].index(log[0])
    assert figures(text, "bw_mhz")[index] == pytest.approx(expected["bw_mhz"], abs=1e-4)
    assert figures(text, "pm_deg")[index] == pytest.approx(expected["pm_deg"], abs=1e-3)


def test_a_failed_calibration_at_an_extreme_fails_the_bench(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, speed={-40.0: 1.0, 125.0: 0.75})
    assert hold.main(["--corner", "straight", "--dir", str(tmp_path), "--jobs", "1"]) == 1
    text = capsys.readouterr().out
    print(text)
    assert "hold: FAILED: hold: N = " in text and "fails to calibrate at the hot extreme" in text
    assert "bench_cpu_min" not in text


def sloped(bend):
    """Fractions on a line in code at -40 C with the codes between 13 and 26 bent by bend, and a bump at 125 C."""
    def fractions(vdd, code):
        if vdd == hold.EXTREMES["hot"][1]:
            return {"up": 1.01 - 0.1 * (code % 2), "dn": 0.98}
        return {"up": 0.97 + 0.002 * code + (bend if 13 < code < 26 else 0.0), "dn": 1.0 - 0.001 * code}
    return fractions


def picked(text, name):
    """Codes of the pulse runs and the interpolated codes that the bench names at one extreme."""
    line = next(line for line in text.splitlines() if f"{name}: near-lock pulses simulated at codes" in line)
    simulated, interpolated = line.split("simulated at codes ")[1].split(", interpolated at ")
    return [int(code) for code in simulated.split(", ")], \
        [] if interpolated == "none" else [int(code) for code in interpolated.split(", ")]


@pytest.mark.parametrize("bend", [0.0, 0.004])
def test_cold_codes_between_the_ends_are_interpolated_and_hot_codes_run(monkeypatch, tmp_path, capsys, bend):
    calls = fake_bench(monkeypatch, fractions=sloped(bend))
    assert hold.main(["--corner", "straight", "--dir", str(tmp_path), "--jobs", "1"]) == 0
    text = capsys.readouterr().out
    simulated, interpolated = picked(text, "cold")
    codes = sorted(simulated + interpolated)
    print(f"cold: simulated {simulated}, interpolated {interpolated}")
    assert (codes[0], codes[-1]) == (13, 26)
    assert simulated == hold.line_codes(codes) and len(simulated) == 3 and len(interpolated) == len(codes) - 3
    assert picked(text, "hot") == (codes, [])
    assert len(calls["pulses"]) == len(set(calls["pulses"])) == len(simulated) + len(codes)

    # Interpolated codes carry the line through the simulated codes
    middle = simulated[1]
    document = json.loads((tmp_path / "corner_cold.json").read_text())
    for code in interpolated:
        low, high = (codes[0], middle) if code < middle else (middle, codes[-1])
        weight = (code - low) / (high - low)
        expected = {leg: (1 - weight) * sloped(bend)(1.89, low)[leg] + weight * sloped(bend)(1.89, high)[leg]
                    for leg in ("up", "dn")}
        assert document["pump"]["delivered"][str(code)] == pytest.approx(expected, abs=1e-12)
    assert document["pump"]["delivered"][str(middle)] == pytest.approx(sloped(bend)(1.89, middle), abs=1e-12)
    assert f"cold, trim {interpolated[0]}: delivers" in text and "(interpolated)" in text


def test_a_middle_code_off_the_line_runs_every_code(monkeypatch, tmp_path, capsys):
    calls = fake_bench(monkeypatch, fractions=sloped(0.006))
    assert hold.main(["--corner", "straight", "--dir", str(tmp_path), "--jobs", "1"]) == 0
    text = capsys.readouterr().out
    print([line for line in text.splitlines() if "near-lock" in line or "off the line" in line])
    assert "cold: middle code off the line through the end codes by 0.60 points" in text
    simulated, interpolated = picked(text, "cold")
    assert interpolated == [] and simulated == picked(text, "hot")[0]
    assert len(calls["pulses"]) == len(set(calls["pulses"])) == 2 * len(simulated)


def test_a_garbled_pulse_run_fails_the_bench(monkeypatch, tmp_path, capsys):
    fake_bench(monkeypatch, fractions={"up": 0.97})
    assert hold.main(["--corner", "straight", "--dir", str(tmp_path), "--jobs", "1"]) == 1
    text = capsys.readouterr().out
    assert "FAILED: the pulse run at code" in text
    assert "bw_mhz" not in text and "bench_cpu_min" not in text


def test_a_band_asked_for_but_not_simulated_is_named():
    model = simulate.load_model()
    document = straight_document()
    curves = {"cold": {4: dict(document["bands"][4], drift_pct=0.0)}, "hot": {}}
    statics = {"cold": {"taps": document["taps"], "filter": document["filter"]}}
    corner = hold.extreme_corner(model, FakeSetup(), "cold", statics, curves)
    with pytest.raises(hold.MissingBand) as caught:
        model.calibrate(model.curve_count(corner, 20), 20)
    print(caught.value)
    assert caught.value.key[0] == "cold" and caught.value.key[1] != 4
