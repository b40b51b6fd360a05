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

VDD = 1.8


def write_table(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Pump pulses

def test_pulse_schedule_pairs_each_lead_both_ways():
    normal, boosted, slots, stop = pump_pulses.pulse_schedule()
    warm = [(slot, pump_pulses.PULSE_WIDTH) for slot in slots[:pump_pulses.WARM_PAIRS]]
    assert normal["up"][:pump_pulses.WARM_PAIRS] == warm
    assert normal["dn"][:pump_pulses.WARM_PAIRS] == warm
    near = slots[pump_pulses.WARM_PAIRS:]
    pairs = len(pump_pulses.NEAR_LEADS)
    for index, lead in enumerate(pump_pulses.NEAR_LEADS):
        assert (near[index], lead + pump_pulses.PULSE_WIDTH) in normal["up"]
        assert (near[index] + lead, pump_pulses.PULSE_WIDTH) in normal["dn"]
        assert (near[pairs + index], lead + pump_pulses.PULSE_WIDTH) in normal["dn"]
        assert (near[pairs + index] + lead, pump_pulses.PULSE_WIDTH) in normal["up"]
    assert stop > max(start + width for start, width in normal["up"] + normal["dn"])
    count = len(pump_pulses.PULSE_LEADS)
    for index, lead in enumerate(pump_pulses.PULSE_LEADS):
        assert (slots[index], lead + pump_pulses.PULSE_WIDTH) in boosted["up"]
        assert (slots[index] + lead, pump_pulses.PULSE_WIDTH) in boosted["dn"]
        assert (slots[count + index], lead + pump_pulses.PULSE_WIDTH) in boosted["dn"]
        assert (slots[count + index] + lead, pump_pulses.PULSE_WIDTH) in boosted["up"]
    assert stop > max(start + width for start, width in boosted["up"] + boosted["dn"])


def test_pulse_points_rise_in_time_and_keep_the_width_at_half_swing():
    _, boosted, _, stop = pump_pulses.pulse_schedule()
    points = pump_pulses.pulse_points(VDD, boosted["up"], stop)
    times = [time for time, _ in points]
    assert times == sorted(times)
    levels = np.array([value for _, value in points])
    up = measure.edges(np.array(times), levels, VDD / 2)
    down = measure.edges(np.array(times), levels, VDD / 2, direction="fall")
    assert up[0] == pytest.approx(pump_pulses.PULSE_START)
    assert np.allclose(down - up, [width for _, width in sorted(boosted["up"])])


def test_delivered_fractions_come_from_the_pulse_charges(monkeypatch, tmp_path):
    normal, boosted, slots, stop = pump_pulses.pulse_schedule()
    pump = {"vctrl": [0.7, 0.9], "trim": [12], "up_a": [[20e-6] * 2], "dn_a": [[25e-6] * 2],
            "boost_up_a": [[60e-6] * 2], "boost_dn_a": [[55e-6] * 2]}
    fraction = {"up": 0.7, "dn": 0.8, "boost_up": 0.85, "boost_dn": 0.9}

    # Deliver the lead of each pair at its fraction over a 1 nA leak, and 0.5 fC more in each normal pair
    # A 1 ps grid keeps the 100 ps leads within the tolerance.
    def fake_run(deck, folder, name):
        time = np.arange(0, stop + 1e-12, 1e-12)
        currents = {}
        for label, pulses, scale in (("normal", normal, (20e-6, 25e-6, "up", "dn")),
                                     ("boosted", boosted, (80e-6, 80e-6, "boost_up", "boost_dn"))):
            current = np.full(time.size, 1e-9)
            for leg, sign, amps, key in (("up", 1, scale[0], scale[2]), ("dn", -1, scale[1], scale[3])):
                for start, width in pulses[leg]:
                    lead = width - pump_pulses.PULSE_WIDTH
                    current += sign * fraction[key] * amps * ((time >= start) & (time < start + lead))
            if label == "normal":
                for start, _ in pulses["up"]:
                    current += 0.5e-15 / 100e-12 * ((time >= start) & (time < start + 100e-12))
            currents[f"i(vmeter_{label})"] = current
        folder.mkdir(parents=True, exist_ok=True)
        write_table(folder / "pulses.txt", dict(time=time, **currents))
        return ""

    monkeypatch.setattr(pump_pulses, "run_ngspice", fake_run)
    delivered = pump_pulses.measure_delivered("header", [], VDD, 12, pump, 0.8, tmp_path)
    print(f"delivered: {delivered}")
    assert delivered == pytest.approx(fraction, rel=0.02)
