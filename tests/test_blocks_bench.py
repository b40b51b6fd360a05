"""Blocks bench figures"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import blocks  # noqa: E402
import simulate  # noqa: E402

CASES = Path(__file__).parent / "cases"
VCTRL = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]


def straight(low_hz, high_hz):
    """A band rising linearly from low_hz at 0.6 V to high_hz at 1.1 V."""
    slope = (high_hz - low_hz) / 0.5
    return [low_hz + slope * (v - 0.6) for v in VCTRL]


def square(time, edges, width=0.4e-9):
    return np.where(np.any([(time >= edge) & (time < edge + width) for edge in edges], axis=0), 1.8, 0.0)


# Band span

def test_span_is_taken_at_the_window_ends_of_a_rising_curve():
    low, high = blocks.band_span(VCTRL, straight(500e6, 700e6), 0.6, 1.1)
    assert low == pytest.approx(500e6)
    assert high == pytest.approx(700e6)


def test_span_interpolates_between_points_and_finds_an_inner_peak():
    freq = [400e6, 500e6, 600e6, 700e6, 720e6, 710e6, 690e6, 680e6]
    low, high = blocks.band_span(VCTRL, freq, 0.65, 1.05)
    assert low == pytest.approx(550e6)
    assert high == pytest.approx(720e6)


def test_span_fails_when_the_window_leaves_the_curve():
    with pytest.raises(blocks.BenchError):
        blocks.band_span(VCTRL, straight(500e6, 700e6), 0.45, 1.1)


def test_span_fails_on_a_nan_point():
    freq = straight(500e6, 700e6)
    freq[3] = float("nan")
    with pytest.raises(blocks.BenchError):
        blocks.band_span(VCTRL, freq, 0.6, 1.1)


# Overlap

def test_overlap_is_shared_range_over_the_faster_bands_lowest_frequency():
    slow, fast = (500e6, 700e6), (600e6, 800e6)
    assert blocks.overlap_pct(slow, fast) == pytest.approx(100 * 100e6 / 600e6)


def test_overlap_is_the_same_in_both_orders():
    slow, fast = (520e6, 710e6), (640e6, 860e6)
    expected = 100 * (710e6 - 640e6) / 640e6
    assert blocks.overlap_pct(slow, fast) == pytest.approx(expected)
    assert blocks.overlap_pct(fast, slow) == pytest.approx(expected)


def test_overlap_is_negative_for_a_gap():
    assert blocks.overlap_pct((500e6, 600e6), (660e6, 800e6)) == pytest.approx(-100 * 60e6 / 660e6)


def test_least_overlap_is_the_worst_adjacent_pair():
    bands = [{"band": 0, "vctrl": VCTRL, "freq_hz": straight(500e6, 700e6)},
             {"band": 1, "vctrl": VCTRL, "freq_hz": straight(600e6, 800e6)},
             {"band": 2, "vctrl": VCTRL, "freq_hz": straight(760e6, 1100e6)}]
    figures = blocks.band_figures(bands, {"vlow": 0.6, "vmid": 0.8, "vhigh": 1.1})
    assert figures["overlaps"] == pytest.approx([100 * 100 / 600, 100 * 40 / 760])
    assert min(figures["overlaps"]) == pytest.approx(100 * 40 / 760)
    assert figures["fmin_hz"] == pytest.approx(500e6)
    assert figures["fmax_hz"] == pytest.approx(1100e6)


# Reachable N

def test_every_n_is_reached_by_covering_bands():
    assert blocks.unreachable([(590e6, 760e6), (740e6, 1010e6)]) == []


def test_n_above_the_fastest_band_and_in_a_gap_is_unreachable():
    spans = [(590e6, 720e6), (760e6, 940e6)]
    assert blocks.unreachable(spans) == [15, 19, 20]


def test_n_on_a_band_edge_is_reached():
    assert blocks.unreachable([(600e6, 1000e6)]) == []


# Ring runs

def test_frequency_counts_whole_periods_after_the_settling_time():
    time = np.linspace(0, 20e-9, 20001)
    edges = np.concatenate((np.arange(0.5e-9, 7e-9, 1.2e-9), 7.3e-9 + np.arange(12) * 1e-9))
    frequency, drift = simulate.point_frequency(time, square(time, edges), 0.9, 7e-9, 20e-9)
    assert frequency == pytest.approx(1e9, rel=1e-3)
    assert drift == pytest.approx(0, abs=0.5)


def test_frequency_fails_with_too_few_edges():
    time = np.linspace(0, 20e-9, 20001)
    with pytest.raises(blocks.BenchError):
        simulate.point_frequency(time, square(time, [8e-9, 14e-9]), 0.9, 7e-9, 20e-9)


def test_restart_lag_is_feedback_minus_the_next_reference_edge():
    ref = 10e-9 + 20e-9 * np.arange(5) + 0.4e-9
    fb = np.array([44e-9, 70.2e-9, 93.9e-9])
    assert blocks.first_lag(ref, fb) == pytest.approx(93.9e-9 - 90.4e-9)


def test_restart_lag_fails_without_a_divided_edge():
    ref = 10e-9 + 20e-9 * np.arange(5)
    with pytest.raises(blocks.BenchError):
        blocks.first_lag(ref, np.array([44e-9, 70.2e-9]))


# Simulation output

def test_values_are_read_from_printed_lines():
    text = "Circuit: x\nvlow_v = 6.574399e-01\nvmid_v = 8.367417e-01\n"
    assert simulate.read_values(text, ["vlow_v", "vmid_v"]) == {"vlow_v": 0.6574399, "vmid_v": 0.8367417}


def test_a_missing_value_fails():
    with pytest.raises(blocks.BenchError):
        simulate.read_values("vlow_v = 6.5e-01\n", ["vlow_v", "vhigh_v"])


def test_a_garbled_value_fails():
    with pytest.raises(blocks.BenchError):
        simulate.read_values("r1_ohm = 1.4O00e+04\n", ["r1_ohm"])


def test_a_nan_value_fails():
    with pytest.raises(blocks.BenchError):
        simulate.read_values("c1_f = nan\n", ["c1_f"])


def test_a_garbled_waveform_file_fails():
    with pytest.raises(blocks.BenchError):
        simulate.read_table(CASES / "wrdata_text.txt", ["time", "v(ref)"])


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(blocks.BenchError):
        simulate.read_table(tmp_path / "ring_band0_0.txt", ["time", "v(div_in)"])


def test_a_waveform_file_without_the_column_fails():
    with pytest.raises(blocks.BenchError):
        simulate.read_table(CASES / "wrdata_good.txt", ["time", "v(div_in)"])


# Straight corner

def straight_document():
    data = json.loads((CASES / "corner_straight.json").read_text())
    data["bands"] = [{"band": entry["band"], "vctrl": VCTRL,
                      "freq_hz": np.interp(VCTRL, entry["vctrl"], entry["freq_hz"]).tolist()}
                     for entry in data["bands"]]
    return data


# ngspice logs

RECOVERED = """Warning: singular matrix:  check node xcore.xvco.net55

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""


def test_a_singular_start_that_gmin_stepping_resolves_is_accepted():
    assert simulate.singular_recovered(RECOVERED)
    assert simulate.singular_recovered("No. of Data Rows : 1049\n")


def test_a_singular_matrix_with_no_completed_stepping_fails():
    failed = RECOVERED.replace("Note: True gmin stepping completed", "Warning: True gmin stepping failed")
    assert not simulate.singular_recovered(failed)
    assert not simulate.singular_recovered(RECOVERED + "\nWarning: singular matrix:  check node out\ndoAnalyses: TRAN\n")


# Codes that the logic's own cold start sets

def straight_calibrations():
    model = simulate.load_model()
    document = straight_document()
    corner = model.Corner.from_dict(document)
    return model, document, {n: model.calibrate(model.curve_count(corner, n), n) for n in blocks.N_VALUES}


def test_the_cold_start_codes_are_those_the_logic_sets_when_boost_rises():
    model, document, chosen = straight_calibrations()
    picked = blocks.cold_start_codes(model, model.Corner.from_dict(dict(document, pump=blocks.STAND_IN_PUMP)))
    assert set(picked) == set(blocks.N_VALUES)
    for n, (band, trim) in picked.items():
        # The logic counts edges in a window whose phase the ring sets, so a count may differ by one
        assert abs(band - chosen[n].band) <= 1
        assert 1 <= trim <= 31


def test_a_cold_start_that_never_raises_boost_fails_the_bench():
    model, document, _ = straight_calibrations()
    slow = dict(document, bands=[dict(entry, freq_hz=[0.2 * f for f in entry["freq_hz"]])
                                 for entry in document["bands"]], pump=blocks.STAND_IN_PUMP)
    with pytest.raises(blocks.BenchError, match="never raised boost"):
        blocks.cold_start_codes(model, model.Corner.from_dict(slow))



# Pump near lock and the bench's exits

class FakeSetup:
    corner, process, temp, vdd = "tt", "tt", 27.0, 1.8
    includes = [Path("cells.spice")]

    def header(self, temp, vdd):
        return Path(f"header_{temp:g}_{vdd:g}.spice")

    def preamble(self, title, temp, vdd):
        return [title, f".include header_{temp:g}_{vdd:g}.spice"]


PUMP = {"vctrl": VCTRL, "trim": [15, 16], **{key: [[20e-6] * len(VCTRL)] * 2
                                               for key in ("up_a", "dn_a", "boost_up_a", "boost_dn_a")}}


def test_near_lock_keeps_the_boosted_offset_of_each_code(monkeypatch, tmp_path):
    import pump_pulses
    results = {15: {"up": 0.99, "dn": 0.98, "boost_up": 0.97, "boost_dn": 0.96, "boost_offset_c": -8.1e-15},
               16: {"up": 0.99, "dn": 0.98, "boost_up": 0.95, "boost_dn": 0.97, "boost_offset_c": -8.6e-15}}
    calls = []

    def fake(header, includes, vdd, code, pump, vmid, folder, boosted=True):
        calls.append((code, boosted))
        return dict(results[code])
    monkeypatch.setattr(pump_pulses, "measure_delivered", fake)
    delivered = blocks.near_lock(FakeSetup(), [15, 16], PUMP, 0.8, tmp_path, 2)
    assert delivered == {"15": results[15], "16": results[16]}
    assert sorted(calls) == [(15, True), (16, True)]

    # A result without the offset fails the bench
    monkeypatch.setattr(pump_pulses, "measure_delivered",
                        lambda *args, **kwargs: {key: 1.0 for key in ("up", "dn", "boost_up", "boost_dn")})
    with pytest.raises(blocks.BenchError, match="boost_offset_c|gave"):
        blocks.near_lock(FakeSetup(), [15], PUMP, 0.8, tmp_path, 1)


def test_code_deck_keeps_the_bias_pump_and_preset_load_without_the_ring_and_the_fit():
    deck = blocks.pump_deck(FakeSetup(), [17])
    names = [line.split()[0] for line in deck.splitlines() if line.split()]
    for kept in ("xbias", "xpump", "xfilter_preset", "vout"):
        assert kept in names
    for dropped in ("xvco", "vring", "xfilter_normal", "xfilter_boosted", "iac_normal", "rset_boosted"):
        assert dropped not in names
    assert "ac dec 1 1meg 100meg" not in deck
    assert sum(line.startswith("dc vout") for line in deck.splitlines()) == 4
    assert deck.rstrip().endswith(".endc\n.end")
    full = blocks.static_deck(FakeSetup(), [17])
    assert "xvco" in full and "ac dec 1 1meg 100meg" in full


@pytest.mark.parametrize("minutes, printed", [(1.5, True), (0.0, False)])
def test_a_failure_after_a_simulation_still_prints_the_cpu_minutes(monkeypatch, capsys, tmp_path, minutes, printed):
    def broken(corner, folder):
        raise blocks.BenchError("missing nokit.spice")
    monkeypatch.setattr(blocks, "Setup", broken)
    monkeypatch.setattr(blocks, "cpu_minutes", lambda: minutes)
    assert blocks.main(["--corner", "tt", "--dir", str(tmp_path)]) == 1
    out = capsys.readouterr().out
    assert "blocks: FAILED: missing nokit.spice" in out
    assert ("bench_cpu_min = 1.50" in out) == printed
    assert ("bench_cpu_min" in out) == printed


# Start of the ring runs' operating points

def saved_state(divider=30, other=90):
    lines = ["* Intermediate Transient Solution", ".ic v(vdd) = 1.8", ".ic v(xvco.ring1) = 0.9"]
    lines += [f".ic v(xdivider.xcontrol.net{k}) = {1.8 if k % 2 else 0.0}" for k in range(divider)]
    lines += [f".ic v(xbias.net{k}) = {0.01 * k}" for k in range(other)]
    return "\n".join(lines) + "\n"


def test_the_start_holds_the_divider_and_guesses_the_rest():
    lines = simulate.start_lines(saved_state())
    print(lines[:3])
    assert ".ic v(xdivider.xcontrol.net1)=1.8" in lines
    assert ".ic v(xdivider.xcontrol.net2)=0" in lines
    assert ".nodeset v(xbias.net7)=0.07" in lines
    assert not any("ring1" in line or "v(vdd)" in line for line in lines)
    assert len(lines) == 120


def test_a_start_with_too_few_nodes_or_a_garbled_value_fails():
    with pytest.raises(simulate.BenchError):
        simulate.start_lines(saved_state(divider=5))
    with pytest.raises(simulate.BenchError):
        simulate.start_lines(saved_state(other=20))
    with pytest.raises(simulate.BenchError):
        simulate.start_lines(saved_state() + ".ic v(xbias.net99) = nan0x\n")
    with pytest.raises(simulate.BenchError):
        simulate.start_lines(saved_state() + ".ic v(xbias.net99) = nan\n")


def test_a_start_left_by_an_earlier_run_is_made_again(monkeypatch, tmp_path):
    folder = tmp_path / "guess_27C_1.8V"
    folder.mkdir()
    (folder / "start.spice").write_text(".ic v(xdivider.old)=1.8\n")
    runs = []

    def fake_run(deck, where, name):
        runs.append(name)
        (where / "start.ic").write_text(saved_state())

    monkeypatch.setattr(simulate, "_GUESSES", set())
    monkeypatch.setattr(simulate, "run_ngspice", fake_run)
    monkeypatch.setattr(simulate, "ring_deck", lambda *args, **kwargs: "* ring\n.control\n.endc\n")

    class Folder:
        pass

    setup = Folder()
    setup.folder = tmp_path
    path = simulate.operating_guess(setup, 27, 1.8)
    assert runs == ["guess"]
    assert "xdivider.old" not in path.read_text()
    assert ".ic v(xdivider.xcontrol.net1)=1.8" in path.read_text()
    simulate.operating_guess(setup, 27, 1.8)
    assert runs == ["guess"]
