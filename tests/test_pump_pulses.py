"""Pump pulses near lock"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from soncorepll import measure  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import pump_pulses  # noqa: E402
from simulate import BenchError  # noqa: E402

VDD = 1.8
PUMP = {"vctrl": [0.7, 0.9], "trim": [12], "up_a": [[20e-6] * 2], "dn_a": [[25e-6] * 2],
        "boost_up_a": [[60e-6] * 2], "boost_dn_a": [[55e-6] * 2]}
BOOSTED_UP = 80e-6
BOOSTED_DN = 80e-6


def write_table(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def pulse_record(schedule, amps, fractions, offset_c, leak_a=1e-9):
    """Meter current of a pump that delivers its lead at a fraction per pair and offset_c in every pair.

    fractions maps a pair's index to its fraction. A 1 ps grid keeps the 100 ps leads within the tolerance.
    """
    _, pairs, stop = schedule
    time = np.arange(0, stop + 1e-12, 1e-12)
    current = np.full(time.size, leak_a)
    for index, (leading, lead, slot) in enumerate(pairs):
        window = (time >= slot) & (time < slot + 100e-12)
        current += offset_c / 100e-12 * window
        if leading is not None:
            sign = 1 if leading == "up" else -1
            current += sign * fractions[index] * amps[leading] * ((time >= slot) & (time < slot + lead))
    return time, current


def fake_runs(normal_record, boosted_record, decks):
    def fake_run(deck, folder, name):
        decks.append(deck.splitlines()[0])
        time, current = boosted_record if "boosted" in deck.splitlines()[0] else normal_record
        folder.mkdir(parents=True, exist_ok=True)
        write_table(folder / "pulses.txt", {"time": time, "i(vmeter)": current, "v(vctrl)": np.full(time.size, 0.8)})
        return ""
    return fake_run


def normal_record(up=0.97, dn=1.02, offset_c=0.5e-15):
    schedule = pump_pulses.normal_schedule()
    fractions = [up if leading == "up" else dn for leading, _, _ in schedule[1]]
    return pulse_record(schedule, {"up": 20e-6, "dn": 25e-6}, fractions, offset_c)


def boosted_record(fractions, offset_c=-7e-15):
    schedule = pump_pulses.boosted_schedule()
    return pulse_record(schedule, {"up": BOOSTED_UP, "dn": BOOSTED_DN}, fractions, offset_c)


# Schedules

def test_normal_schedule_pairs_each_lead_both_ways():
    pulses, pairs, stop = pump_pulses.normal_schedule()
    slots = [pump_pulses.PULSE_START + index * pump_pulses.PULSE_SPACING for index in range(pump_pulses.WARM_PAIRS)]
    warm = [(slot, pump_pulses.PULSE_WIDTH) for slot in slots]
    assert pulses["up"][:pump_pulses.WARM_PAIRS] == warm
    assert pulses["dn"][:pump_pulses.WARM_PAIRS] == warm
    assert sorted((leading, lead) for leading, lead, _ in pairs) == sorted(
        (leading, lead) for leading in ("up", "dn") for lead in pump_pulses.NEAR_LEADS)
    for leading, lead, slot in pairs:
        lagging = "dn" if leading == "up" else "up"
        assert (slot, lead + pump_pulses.PULSE_WIDTH) in pulses[leading]
        assert (slot + lead, pump_pulses.PULSE_WIDTH) in pulses[lagging]
    assert min(slot for _, _, slot in pairs) > slots[-1]
    assert stop > max(start + width for start, width in pulses["up"] + pulses["dn"])


def test_boosted_schedule_starts_a_period_after_boost_with_both_signs_and_one_aligned_pair():
    pulses, pairs, stop = pump_pulses.boosted_schedule()
    first = min(start for start, _ in pulses["up"] + pulses["dn"])
    assert first == pytest.approx(pump_pulses.BOOST_RISE + pump_pulses.PULSE_SPACING)
    assert pairs[0][0] is not None and pairs[0][2] == pytest.approx(first)
    assert [leading for leading, _, _ in pairs].count(None) == 1
    assert {leading for leading, _, _ in pairs} == {"up", "dn", None}
    for leading, lead, slot in pairs:
        if leading is None:
            assert (slot, pump_pulses.PULSE_WIDTH) in pulses["up"]
            assert (slot, pump_pulses.PULSE_WIDTH) in pulses["dn"]
        else:
            lagging = "dn" if leading == "up" else "up"
            assert (slot, lead + pump_pulses.PULSE_WIDTH) in pulses[leading]
            assert (slot + lead, pump_pulses.PULSE_WIDTH) in pulses[lagging]
    assert stop > max(start + width for start, width in pulses["up"] + pulses["dn"])


def test_pulse_points_rise_in_time_and_keep_the_width_at_half_swing():
    pulses, _, stop = pump_pulses.boosted_schedule()
    points = pump_pulses.pulse_points(VDD, pulses["up"], stop)
    times = [time for time, _ in points]
    assert times == sorted(times)
    levels = np.array([value for _, value in points])
    up = measure.edges(np.array(times), levels, VDD / 2)
    down = measure.edges(np.array(times), levels, VDD / 2, direction="fall")
    assert up[0] == pytest.approx(pump_pulses.BOOST_RISE + pump_pulses.PULSE_SPACING)
    assert np.allclose(down - up, [width for _, width in sorted(pulses["up"])])


def test_decks_hold_one_pump_and_only_the_boosted_one_raises_boost():
    normal = pump_pulses.pulse_deck("header.spice", [], VDD, 12, 0.8)
    boosted = pump_pulses.pulse_deck("header.spice", [], VDD, 12, 0.8, boosted=True)
    for deck in (normal, boosted):
        assert sum(line.startswith("xpump ") for line in deck.splitlines()) == 1
        assert sum(line.startswith("xfilter ") for line in deck.splitlines()) == 1
    assert "vboost" not in normal and " tie_low tie_high out charge_pump" in normal
    assert "vboost boost_src" in boosted and " boost tie_high out charge_pump" in boosted


# Fractions and the boosted offset

def test_delivered_fractions_net_of_the_boosted_offset(monkeypatch, tmp_path):
    pairs = pump_pulses.boosted_schedule()[1]
    wanted = {"up": 0.93, "dn": 0.97}
    fractions = [wanted.get(leading, 0.0) for leading, _, _ in pairs]
    decks = []
    monkeypatch.setattr(pump_pulses, "run_ngspice", fake_runs(normal_record(), boosted_record(fractions), decks))
    delivered = pump_pulses.measure_delivered("header", [], VDD, 12, PUMP, 0.8, tmp_path)
    print(f"delivered: {delivered}")
    assert sorted(delivered) == ["boost_dn", "boost_offset_c", "boost_up", "dn", "up"]
    assert delivered["boost_offset_c"] == pytest.approx(-7e-15, rel=2e-3)
    assert delivered["boost_up"] == pytest.approx(0.93, rel=2e-3)
    assert delivered["boost_dn"] == pytest.approx(0.97, rel=2e-3)
    assert delivered["up"] == pytest.approx(0.97, rel=0.02)
    assert delivered["dn"] == pytest.approx(1.02, rel=0.02)
    assert len(decks) == 2


def test_a_swapped_offset_sign_shows():
    pairs = pump_pulses.boosted_schedule()[1]
    fractions = [0.95 for _ in pairs]
    right = pump_pulses.boosted_fractions(*boosted_record(fractions, -7e-15), BOOSTED_UP, BOOSTED_DN)
    swapped = pump_pulses.boosted_fractions(*boosted_record(fractions, 7e-15), BOOSTED_UP, BOOSTED_DN)
    print(f"offset -7 fC: {right}, +7 fC: {swapped}")
    assert right["boost_offset_c"] == pytest.approx(-7e-15, rel=2e-3)
    assert swapped["boost_offset_c"] == pytest.approx(7e-15, rel=2e-3)
    for result in (right, swapped):
        assert result["boost_up"] == pytest.approx(0.95, rel=2e-3)
        assert result["boost_dn"] == pytest.approx(0.95, rel=2e-3)

    # Raw charge over the current times the lead splits the gain by the offset
    _, pairs, _ = pump_pulses.boosted_schedule()
    time, current = boosted_record(fractions, -7e-15)
    charges = pump_pulses.pair_charges(time, current, [slot for _, _, slot in pairs])
    raw_up = [charge / (BOOSTED_UP * lead) for (leading, lead, _), charge in zip(pairs, charges) if leading == "up"]
    raw_dn = [-charge / (BOOSTED_DN * lead) for (leading, lead, _), charge in zip(pairs, charges) if leading == "dn"]
    assert min(raw_up) < 0.95 - 0.02 and max(raw_dn) > 0.95 + 0.02


@pytest.mark.parametrize("first", [0.88, 0.96])
def test_boosted_fractions_keep_the_least_pair_of_each_sign(first):
    pairs = pump_pulses.boosted_schedule()[1]
    assert pairs[0][0] == "up"
    later = 0.92
    fractions = [first if index == 0 else later for index in range(len(pairs))]
    result = pump_pulses.boosted_fractions(*boosted_record(fractions), BOOSTED_UP, BOOSTED_DN)
    assert result["boost_up"] == pytest.approx(min(first, later), rel=2e-3)
    assert result["boost_dn"] == pytest.approx(later, rel=2e-3)


def test_normal_deck_alone_returns_only_up_and_dn(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(pump_pulses, "run_ngspice", fake_runs(normal_record(0.96, 1.03), None, decks))
    delivered = pump_pulses.measure_delivered("header", [], VDD, 12, PUMP, 0.8, tmp_path, boosted=False)
    assert sorted(delivered) == ["dn", "up"]
    assert delivered["up"] == pytest.approx(0.96, rel=0.02)
    assert delivered["dn"] == pytest.approx(1.03, rel=0.02)
    assert len(decks) == 1 and "boosted" not in decks[0]


def test_a_missing_or_garbled_record_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(pump_pulses, "run_ngspice", lambda deck, folder, name: "")
    with pytest.raises(BenchError):
        pump_pulses.measure_delivered("header", [], VDD, 12, PUMP, 0.8, tmp_path / "missing", boosted=False)

    def garbled(deck, folder, name):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "pulses.txt").write_text("time i(vmeter)\n0 1e-9\n1e-9 nan-ish\n")
        return ""
    monkeypatch.setattr(pump_pulses, "run_ngspice", garbled)
    with pytest.raises(BenchError):
        pump_pulses.measure_delivered("header", [], VDD, 12, PUMP, 0.8, tmp_path / "garbled", boosted=False)


def test_a_record_that_stops_early_fails():
    pairs = pump_pulses.boosted_schedule()[1]
    time, current = boosted_record([0.95 for _ in pairs])
    kept = time < pairs[-1][2] - 5e-9
    with pytest.raises(BenchError):
        pump_pulses.boosted_fractions(time[kept], current[kept], BOOSTED_UP, BOOSTED_DN)
