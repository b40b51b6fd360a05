"""Loop bench helpers"""

import concurrent.futures
import json
import math
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from soncorepll import measure  # noqa: E402
from soncorepll.model_corner import Curve  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import loop  # noqa: E402

VDD = 1.8
BUFFER_DELAY = 0.4e-9


def ramps(time, edges, width=5e-9, rise=100e-12):
    """Pulses with linear edges, so that their crossings fall between samples."""
    value = np.zeros(time.size)
    for edge in edges:
        value += np.clip((time - edge) / rise, 0, 1) - np.clip((time - edge - width) / rise, 0, 1)
    return VDD * value


def changes(points):
    """Start time and new level of each move of a control's points."""
    moves = []
    for (start, before), (_, after) in zip(points, points[1:]):
        if after != before:
            moves.append((pytest.approx(start, abs=1e-15), after))
    return moves


def pwl_points(text):
    values = [float(word) for word in text[len("pwl("):-1].split()]
    return list(zip(values[0::2], values[1::2]))


def write_table(path, waves):
    names = list(waves)
    rows = np.column_stack([waves[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.15e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Stand-in for soncorepll.model with the shared interface
class Calibration(types.SimpleNamespace):
    pass


def stub_calibrate(count, n):
    steps = []

    def take(band, tap, cycles):
        steps.append((band, tap, cycles, count(band, tap, cycles)))
        return steps[-1][3]

    band = 0
    for bit in (4, 2, 1):
        if take(band | bit, "mid", 32) <= 32:
            band |= bit
    c1, c2 = take(band, "low", 128), take(band, "high", 128)
    return Calibration(band=band, trim=16, c1=c1, c2=c2, retried=False, fail=None, steps=steps)


def stub_model():
    return types.SimpleNamespace(
        calibrate=stub_calibrate,
        Corner=lambda *args, **fields: types.SimpleNamespace(args=args, **fields))


TAPS = {"vlow": 0.6, "vmid": 0.8, "vhigh": 1.0}


def ring_setup():
    return types.SimpleNamespace(temp=27.0, vdd=VDD)


def fake_ring_curve(frequency, runs):
    """ring_curve from a frequency law, noting each run's band, level count and folder."""
    def ring_curve(setup, band, temp, vdd, folder, points):
        runs.append((band, len(points), folder.name))
        return {"band": band, "vctrl": list(points), "freq_hz": [frequency(band, level) for level in points]}
    return ring_curve


# Netlists

@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A project tree with every netlist that the two runs may name."""
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    paths = [f"build/xschem/{cell}.spice" for cell in loop.CELLS]
    paths += ["spice/divider.spice", loop.CORE, *loop.STAND_INS.values()]
    for path in paths:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("* netlist\n")
    return tmp_path


def write_listing(folder, cells, root="/p/build/extracted"):
    listing = folder / "cells.spice"
    lines = ["* cells", '.include "/p/build/header/tt.spice"']
    lines += [f'.include "{root}/{cell}.spice"' for cell in cells]
    listing.write_text("\n".join(lines) + "\n")
    return listing


def test_cell_includes_take_every_schematic_without_a_listing(tree):
    cells = loop.cell_includes()
    print(f"cells: {sorted(cells)}")
    assert cells == {cell: tree / f"build/xschem/{cell}.spice" for cell in loop.CELLS}


def test_cell_includes_take_the_listing_paths(tree, monkeypatch):
    listing = write_listing(tree, loop.CELLS)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(listing))
    cells = loop.cell_includes()
    print(f"cells: {cells}")
    assert cells == {cell: Path(f"/p/build/extracted/{cell}.spice") for cell in loop.CELLS}


def test_cell_includes_fail_on_a_listing_without_a_cell(tree, monkeypatch):
    listing = write_listing(tree, [cell for cell in loop.CELLS if cell != "pfd"])
    monkeypatch.setenv("SIGNOFF_NETLIST", str(listing))
    with pytest.raises(loop.BenchError, match="pfd"):
        loop.cell_includes()


def test_settling_includes_swap_ring_buffer_and_divider_for_stand_ins(tree):
    stand_in = tree / "run/ring_stand_in.spice"
    stand_in.parent.mkdir()
    stand_in.write_text("* ring\n")
    includes = loop.settling_includes(stand_in)
    print(f"includes: {includes}")
    kept = [cell for cell in loop.CELLS if cell not in loop.SETTLING_STAND_INS]
    assert includes[:len(kept)] == [str(tree / f"build/xschem/{cell}.spice") for cell in kept]
    assert includes[len(kept):] == [str(stand_in), str(tree / loop.STAND_INS["clock_buffer"]),
                                    str(tree / loop.STAND_INS["divider"]), str(tree / loop.CORE)]
    for cell in ("ring_vco", "clock_buffer", "div23_cell", "divider_control"):
        assert str(tree / f"build/xschem/{cell}.spice") not in includes
    assert str(tree / "spice/divider.spice") not in includes


def test_settling_includes_fail_without_the_ring_table(tree):
    with pytest.raises(loop.BenchError):
        loop.settling_includes(tree / "run/ring_stand_in.spice")


def test_transistor_includes_take_every_cell_then_divider_and_core(tree):
    includes = loop.transistor_includes()
    expected = [str(tree / f"build/xschem/{cell}.spice") for cell in loop.CELLS]
    assert includes == expected + [str(tree / "spice/divider.spice"), str(tree / loop.CORE)]


@pytest.mark.parametrize("missing", ["build/xschem/ring_vco.spice", "spice/divider.spice", loop.CORE])
def test_transistor_includes_fail_on_a_missing_file(tree, missing):
    (tree / missing).unlink()
    with pytest.raises(loop.BenchError, match="missing netlist"):
        loop.transistor_includes()


def test_spur_is_given_only_for_extracted_pfd_and_pump(tmp_path, monkeypatch):
    others = [cell for cell in loop.CELLS if cell not in ("pfd", "charge_pump")]
    lines = [f'.include "/p/build/xschem/{cell}.spice"' for cell in others]

    def listing(pfd, pump):
        path = tmp_path / "cells.spice"
        path.write_text("\n".join(lines + [f'.include "/p/build/{pfd}/pfd.spice"',
                                           f'.include "/p/build/{pump}/charge_pump.spice"']) + "\n")
        return str(path)

    monkeypatch.setenv("SIGNOFF_NETLIST", listing("xschem", "xschem"))
    assert not loop.drawn(["pfd", "charge_pump"])
    monkeypatch.setenv("SIGNOFF_NETLIST", listing("extracted", "xschem"))
    assert not loop.drawn(["pfd", "charge_pump"])
    monkeypatch.setenv("SIGNOFF_NETLIST", listing("extracted", "extracted"))
    assert loop.drawn(["pfd", "charge_pump"])
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert not loop.drawn(["pfd", "charge_pump"])


# Sources

def test_pwl_starts_from_the_value_at_its_start():
    text = loop.pwl([(0.0, 0.0), (10e-9, 1.0), (20e-9, 1.0), (30e-9, 0.0)], start=5e-9)
    values = [float(word) for word in text[len("pwl("):-1].split()]
    assert values[:2] == [0.0, pytest.approx(0.5)]
    assert values[2::2] == [pytest.approx(5e-9), pytest.approx(15e-9), pytest.approx(25e-9)]
    assert loop.pwl([(0.0, 0.0), (1e-9, 1.8)], start=2e-9) == "dc 1.8"


def test_register_changes_its_delay_after_the_reference_edge():
    points = loop.register(VDD, rises=[3], falls=[7])
    print(f"register points: {points}")
    assert changes(points) == [(loop.edge_time(3) + loop.CLOCK_TO_OUT, VDD), (loop.edge_time(7) + loop.CLOCK_TO_OUT, 0.0)]
    assert loop.edge_time(3) == pytest.approx(70e-9)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert loop.register(VDD, falls=[2], initial=1)[0] == (0.0, VDD)


def test_settling_controls_follow_the_restart_sequence():
    controls = loop.settling_controls(VDD)
    sync_edge, release_edge, boost_end = loop.edge_time(2), loop.edge_time(4), loop.edge_time(66)
    print(f"sync {sync_edge * 1e9:.0f} ns, release {release_edge * 1e9:.0f} ns, boost off {boost_end * 1e9:.0f} ns")
    assert changes(controls["sync"]) == [(sync_edge + loop.CLOCK_TO_OUT, VDD), (release_edge + loop.CLOCK_TO_OUT, 0.0)]
    for name in ("hold", "preset_mid"):
        assert controls[name][0] == (0.0, VDD)
        assert changes(controls[name]) == [(release_edge + loop.CLOCK_TO_OUT, 0.0)]
    assert controls["boost"][0] == (0.0, 0.0)
    assert changes(controls["boost"]) == [(sync_edge + loop.CLOCK_TO_OUT, VDD), (boost_end + loop.CLOCK_TO_OUT, 0.0)]


def test_transistor_controls_keep_the_filter_and_release_hold_when_told():
    release = loop.T_LEAD + 0.5e-9
    held, released = loop.transistor_controls(VDD), loop.transistor_controls(VDD, release=release)
    for controls in (held, released):
        assert changes(controls["preset_mid"]) == [] and controls["preset_mid"][0] == (0.0, 0.0)
        assert changes(controls["boost"]) == [] and controls["boost"][0] == (0.0, 0.0)
        assert controls["sync"] == loop.settling_controls(VDD)["sync"]
    assert held["hold"][0] == (0.0, VDD) and changes(held["hold"]) == []
    assert released["hold"][0] == (0.0, VDD)
    assert changes(released["hold"]) == [(release, 0.0)]
    print(f"hold from the state: {loop.pwl(released['hold'], loop.T_LEAD)}")
    assert pwl_points(loop.pwl(released["hold"], loop.T_LEAD))[0] == (0.0, VDD)


def test_reference_points_rise_in_1_ns_and_stay_high_half_a_period():
    rises = [loop.edge_time(k) for k in range(6)] + [150.45e-9 + k * loop.T_REF for k in range(12)]
    points = loop.reference_points(VDD, rises, 400e-9)
    times = np.array([time for time, _ in points])
    levels = np.array([level for _, level in points])
    assert np.all(np.diff(times) >= 0)
    up = measure.edges(times, levels, VDD / 2)
    down = measure.edges(times, levels, VDD / 2, direction="fall")
    print(f"first rising crossings in ns: {np.round(up[:8] * 1e9, 3).tolist()}")
    assert np.allclose(up, np.array(rises) + 0.5e-9, atol=1e-15)
    assert np.allclose(down - up, loop.T_REF / 2, atol=1e-15)
    for rise in rises:
        assert (rise, 0.0) in points and (rise + 1e-9, VDD) in points
    assert times[-1] >= 400e-9 and levels[-1] == 0.0


def test_reference_from_a_later_start_keeps_its_edges():
    rises = [loop.edge_time(k) for k in range(6)] + [150.45e-9 + k * loop.T_REF for k in range(12)]
    points = loop.reference_points(VDD, rises, 400e-9)
    whole = measure.edges(*map(np.array, zip(*points)), VDD / 2)
    later = pwl_points(loop.pwl(points, loop.T_LEAD))
    times = np.array([time for time, _ in later]) + loop.T_LEAD
    moved = measure.edges(times, np.array([level for _, level in later]), VDD / 2)
    print(f"{moved.size} edges after {loop.T_LEAD * 1e9:.0f} ns")
    assert moved.size == 12
    assert np.allclose(moved, whole[whole > loop.T_LEAD], atol=1e-15)


def test_joined_runs_drop_the_shared_point():
    first = {"time": np.array([0.0, 1e-9, 2e-9]), "v(a)": np.array([0.0, 1.0, 2.0])}
    second = {"time": np.array([2e-9, 3e-9]), "v(a)": np.array([2.0, 3.0])}
    joined = loop.join_waves([first, second])
    assert np.allclose(joined["time"], [0.0, 1e-9, 2e-9, 3e-9])
    assert np.allclose(joined["v(a)"], [0.0, 1.0, 2.0, 3.0])


def test_statistics_are_read_from_the_log():
    text = "Transient timepoints = 23748\nTransient iterations = 102737\nTransient load time = 151.3\n"
    stats = loop.statistics(text)
    assert stats == {"points": 23748, "iterations": 102737, "load_s": 151.3}


# Ring stand-in

def test_ring_stand_in_tabulates_the_excess_frequency(tmp_path):
    levels = [0.6, 0.7, 0.8, 0.9, 1.0]
    curve = Curve(levels, [300e6, 600e6, 850e6, 990e6, 1100e6])
    path = loop.ring_stand_in(curve, 5, "tt", tmp_path / "ring_stand_in.spice")
    lines = path.read_text().splitlines()
    print(lines[0])
    assert lines[0].startswith("* ") and "benches/loop.py" in lines[0]
    assert ".subckt ring_vco vdd vss vctrl ibias band2 band1 band0 enable out" in lines
    table = np.array([[float(word) for word in line[1:].rstrip(",)").split(",")]
                      for line in lines if line.startswith("+ ")])
    assert np.allclose(table[:, 0], np.arange(181) * 0.01)
    expected = (np.maximum(curve(table[:, 0]), 1e6) - 20 * 50e6) / 1e6
    assert np.allclose(table[:, 1], expected, atol=1e-6)

    # Check the known points and the floor of a stopped ring
    known = {0.6: -700.0, 0.7: -400.0, 0.8: -150.0, 0.9: -10.0, 1.0: 100.0}
    for level, excess in known.items():
        assert table[round(level * 100), 1] == pytest.approx(excess, abs=1e-6)
    assert table[0, 1] == pytest.approx(-999.0)


# Ring edges of the stand-in

def divided_phase(time, restart, excess):
    """The divider stand-in's excess phase for a ring excess frequency in Hz from the restart on."""
    return np.where(time >= restart, excess / loop.N * (time - restart), 0.0)


def test_ring_edges_fall_n_to_each_divided_period():
    restart = 110.47e-9
    excess = 5e6
    time = np.arange(0, 400e-9, 20e-12)
    waves = {"time": time, "v(xcore.xdivider.phase)": divided_phase(time, restart, excess)}
    edges = loop.ring_edges(waves, restart)
    ring = loop.N * loop.F_REF + excess
    print(f"{edges.size} ring edges, first at {edges[0] * 1e9:.4f} ns")

    # Expect the first ring edge at the restart itself
    assert np.allclose(edges, restart + np.arange(edges.size) / ring, atol=1e-15)
    assert edges[-1] == pytest.approx(restart + math.floor((time[-1] - restart) * ring) / ring)

    # Count the ring edges in each divided period
    divided = restart + np.arange(1, 11) / (ring / loop.N)
    counts = np.diff(np.searchsorted(edges, divided - 1e-13))
    print(f"ring edges per divided period: {counts.tolist()}")
    assert counts.tolist() == [loop.N] * 9


def test_ring_edges_fail_when_the_phase_stops():
    restart = 110.47e-9
    time = np.arange(0, 400e-9, 20e-12)
    phase = divided_phase(time, restart, 5e6)
    stall = time > 250e-9
    phase[stall] = phase[np.flatnonzero(stall)[0]] - loop.F_REF * (time[stall] - time[stall][0])
    with pytest.raises(loop.BenchError):
        loop.ring_edges({"time": time, "v(xcore.xdivider.phase)": phase}, restart)


# Settled figures

def settled_record(offset, drift=0.0, cycles=30, step=10e-12):
    """A settling record locked offset late, with clean ring edges, and fb drifting over the last 20 cycles."""
    ref = loop.FIRST_EDGE + BUFFER_DELAY + loop.T_REF * np.arange(cycles)
    time = np.arange(0, ref[-1] + 9e-9, step)
    fb = ref + offset + drift * np.clip((ref - ref[-20]) / (ref[-1] - ref[-20]), 0, 1)
    out = fb[0] + 0.25e-9 + 1e-9 * np.arange(int((time[-1] - fb[0]) / 1e-9))
    waves = {"time": time, "v(xcore.ref_pfd)": ramps(time, ref), "v(div_clk)": ramps(time, fb),
             "v(clk_out)": np.zeros(time.size), "v(xcore.vctrl)": np.full(time.size, 0.85)}
    return waves, out


def test_settled_figures_of_a_locked_record():
    waves, out = settled_record(-40e-12)
    figures = loop.settled_figures(waves, out, VDD)
    print(f"settled figures: {figures}")
    assert figures["settled"] == 1 and figures["lock_count"] == 20
    assert figures["settling_spe_signed_ps"] == pytest.approx(-40, abs=0.01)
    assert figures["settling_spe_ps"] == pytest.approx(40, abs=0.01)
    assert "spe_ps" not in figures
    assert figures["lock_drift_ps"] < 0.01
    assert figures["tie_pp_ps"] < 0.01
    assert figures["lock_vctrl_v"] == pytest.approx(0.85)
    assert figures["settling_steps_per_cycle"] == pytest.approx(100, rel=1e-6)


def test_settled_figures_of_a_drifting_record():
    waves, out = settled_record(-40e-12, drift=30e-12)
    figures = loop.settled_figures(waves, out, VDD)
    print(f"drifting record: settled {figures['settled']}, drift {figures['lock_drift_ps']:.2f} ps")
    assert figures["settled"] == 0
    assert figures["lock_drift_ps"] == pytest.approx(30, abs=0.01)


# Transistor runs

FIRST = 340.45e-9
STEPPED = -100e-12


def transistor_record(errors, extra_ring=None, drop_ring=None, drop_divided=None, plate_slope=0.0, plate_from=None):
    """A transistor run: reference edges every 20 ns, divided edges at the given errors, and N clk_out edges in
    each divided period, one added or dropped in the named periods."""
    ref = FIRST + BUFFER_DELAY + loop.T_REF * np.arange(loop.TRANSISTOR_CYCLES + 1)
    fb = ref + np.asarray(errors)
    time = np.arange(FIRST - 15e-9, ref[-1] + 3e-9, 5e-12)
    periods = []
    for index, (start, end) in enumerate(zip(fb[:-1], fb[1:])):
        count = loop.N + (index == extra_ring) - (index == drop_ring)
        periods.append(start + (np.arange(count) + 0.25) * (end - start) / count)
    out = np.concatenate([fb[0] - (np.arange(12)[::-1] + 0.75) * 1e-9, *periods, fb[-1] + 0.25e-9 + [0.0, 1e-9]])
    if drop_divided is not None:
        fb = np.delete(fb, drop_divided)
    plate = np.full(time.size, 0.85)
    if plate_from is not None:
        plate += plate_slope * np.clip(time - plate_from, 0, None)
    waves = {"time": time, "v(xcore.ref_pfd)": ramps(time, ref), "v(div_clk)": ramps(time, fb),
             "v(clk_out)": ramps(time, out, width=0.45e-9, rise=50e-12), "v(xcore.xfilter.plate)": plate,
             "i(vdd)": np.full(time.size, -2e-3)}
    return waves, ref


def stepped_errors(size=STEPPED):
    """Errors that sit at -14 ps and jump by the step at the third edge, decaying back."""
    errors = np.full(loop.TRANSISTOR_CYCLES + 1, -14e-12)
    after = np.arange(loop.TRANSISTOR_CYCLES + 1 - loop.STEP_EDGE)
    errors[loop.STEP_EDGE:] += -size * 0.8 ** after
    return errors


def judged(waves):
    ref, fb, out, errors = loop.run_edges(waves, VDD, FIRST)
    return loop.stepped_figures(ref, fb, out, errors), errors


def test_stepped_run_in_the_window_holds():
    expected = stepped_errors()
    figures, errors = judged(transistor_record(expected)[0])
    print(f"stepped figures: {figures}")
    assert np.allclose(errors, expected, atol=0.01e-12)
    assert figures["transistor_count"] == 10 and figures["transistor_periods"] == 10
    assert figures["transistor_ring_edges_min"] == 20 and figures["transistor_ring_edges_max"] == 20
    assert figures["transistor_worst_ps"] == pytest.approx(86, abs=0.01)
    assert loop.stepped_holds(figures)


def test_stepped_run_with_one_edge_outside_the_window_does_not_hold():
    errors = stepped_errors()
    errors[6] = 230e-12
    figures, _ = judged(transistor_record(errors)[0])
    print(f"worst {figures['transistor_worst_ps']:.1f} ps")
    assert figures["transistor_worst_ps"] == pytest.approx(230, abs=0.01)
    assert figures["transistor_count"] == 10
    assert not loop.stepped_holds(figures)


@pytest.mark.parametrize("period", [0, 4, 9])
def test_a_period_with_19_ring_edges_does_not_hold(period):
    figures, _ = judged(transistor_record(stepped_errors(), drop_ring=period)[0])
    print(f"ring edges {figures['transistor_ring_edges_min']} to {figures['transistor_ring_edges_max']}")
    assert figures["transistor_ring_edges_min"] == 19 and figures["transistor_ring_edges_max"] == 20
    assert not loop.stepped_holds(figures)


@pytest.mark.parametrize("short, long", [(2, 7), (7, 2)])
def test_ring_edge_extremes_in_either_order(short, long):
    figures, _ = judged(transistor_record(stepped_errors(), drop_ring=short, extra_ring=long)[0])
    assert figures["transistor_ring_edges_min"] == 19 and figures["transistor_ring_edges_max"] == 21


@pytest.mark.parametrize("early, late", [(-190e-12, 150e-12), (-150e-12, 190e-12)])
def test_worst_edge_in_either_order(early, late):
    errors = np.zeros(loop.TRANSISTOR_CYCLES + 1)
    errors[3], errors[8] = early, late
    for ordered in (errors, errors[::-1].copy()):
        figures, _ = judged(transistor_record(ordered)[0])
        assert figures["transistor_worst_ps"] == pytest.approx(190, abs=0.01)


def test_stepped_run_missing_a_divided_edge_does_not_hold():
    figures, errors = judged(transistor_record(stepped_errors(), drop_divided=5)[0])
    print(f"count {figures['transistor_count']}, periods {figures['transistor_periods']}")
    assert figures["transistor_count"] == 9
    assert np.isnan(errors[5]) and math.isinf(figures["transistor_worst_ps"])
    assert not loop.stepped_holds(figures)


def test_plate_difference_is_taken_between_the_runs():
    errors = stepped_errors()
    ref = FIRST + BUFFER_DELAY + loop.T_REF * np.arange(loop.TRANSISTOR_CYCLES + 1)
    held, _ = transistor_record(errors, plate_slope=-1e3, plate_from=FIRST)
    moved, _ = transistor_record(errors, plate_slope=-1e3, plate_from=FIRST)
    moved["v(xcore.xfilter.plate)"] += 3e3 * np.clip(moved["time"] - ref[loop.STEP_EDGE], 0, None)
    difference = loop.plate_difference(moved, held, ref)
    span = ref[-1] - 2e-9 - ref[loop.STEP_EDGE]
    print(f"plate difference {difference * 1e3:.4f} mV")
    assert difference == pytest.approx(3e3 * span, rel=1e-3)


# Model against the difference of the two runs

# Code of the straight corner's pump that crosses near 2 MHz on its 600 MHz/V curves
STRAIGHT_TRIM = 26


def straight_corner(pump_scale=1.0):
    from soncorepll import model
    data = json.loads((ROOT / "tests/cases/corner_straight.json").read_text())
    for key in ("up_a", "dn_a"):
        data["pump"][key] = [[pump_scale * value for value in row] for row in data["pump"][key]]
    return model, model.Corner.from_dict(data)


def model_difference(corner, start, shift, vctrl):
    from soncorepll import model
    cycles = loop.TRANSISTOR_CYCLES + 1
    held, held_plates = loop.model_run(model, corner, 5, STRAIGHT_TRIM, start, vctrl, cycles)
    moved, moved_plates = loop.model_run(model, corner, 5, STRAIGHT_TRIM, start, vctrl, cycles, shift)
    return held, moved, float(moved_plates[cycles - 2] - held_plates[cycles - 2])


@pytest.mark.parametrize("start, shift", [(-14e-12, -100e-12), (-100e-12, -100e-12), (20e-12, 100e-12)])
def test_model_step_is_the_same_from_any_start(start, shift):
    model, corner = straight_corner()
    vctrl = corner.curve(5).voltage(1e9)
    held, moved, plate = model_difference(corner, start, shift, vctrl)
    difference = moved - held
    print(f"start {start * 1e12:.0f} ps: difference {np.round(difference * 1e12, 1).tolist()}, plate {plate * 1e3:.3f} mV")
    assert np.allclose(difference[:loop.STEP_EDGE], 0, atol=0.3e-12)
    assert difference[loop.STEP_EDGE] == pytest.approx(-shift, abs=1e-12)
    assert abs(plate) == pytest.approx(0.427e-3, rel=0.02)
    assert plate * -shift > 0


def test_step_agreement_of_the_model_with_itself():
    model, corner = straight_corner()
    vctrl = corner.curve(5).voltage(1e9)
    held, moved, plate = model_difference(corner, -14e-12, STEPPED, vctrl)
    figures, measured, modelled = loop.step_agreement(model, corner, 5, STRAIGHT_TRIM, moved, held, STEPPED, vctrl, plate)
    print(f"agreement with itself: {figures}")
    assert figures["step_error_pct"] < 0.1
    assert figures["plate_move_ratio"] == pytest.approx(1.0)
    assert figures["transistor_corrected"] == 1
    assert figures["step_measured_ps"] == pytest.approx(100, abs=0.5)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_step_agreement_sees_a_factor_of_two_in_bandwidth(scale):
    model, corner = straight_corner()
    _, other = straight_corner(scale)
    vctrl = corner.curve(5).voltage(1e9)
    held, moved, plate = model_difference(other, -14e-12, STEPPED, vctrl)
    figures, _, _ = loop.step_agreement(model, corner, 5, STRAIGHT_TRIM, moved, held, STEPPED, vctrl, plate)
    print(f"pump x {scale}: step_error_pct {figures['step_error_pct']:.1f}, plate ratio "
          f"{figures['plate_move_ratio']:.2f}")
    assert figures["step_error_pct"] > 30


def test_step_agreement_sees_a_wrong_sign():
    model, corner = straight_corner()
    vctrl = corner.curve(5).voltage(1e9)
    held, moved, plate = model_difference(corner, -14e-12, STEPPED, vctrl)
    figures, _, _ = loop.step_agreement(model, corner, 5, STRAIGHT_TRIM, moved, held, STEPPED, vctrl, -plate)
    print(f"wrong sign: {figures}")
    assert figures["transistor_corrected"] == 0
    assert figures["plate_move_ratio"] < 0


def lock_parts(**changes):
    parts = {"transistor_count": 10, "transistor_periods": 10, "transistor_ring_edges_min": 20,
             "transistor_ring_edges_max": 20, "transistor_worst_ps": 120.0, "transistor_corrected": 1,
             "plate_move_ratio": 0.8}
    parts.update(changes)
    return parts


@pytest.mark.parametrize("changes, locked", [
    ({}, True),
    ({"plate_move_ratio": 0.45}, False),
    ({"plate_move_ratio": 0.55}, True),
    ({"plate_move_ratio": -0.8, "transistor_corrected": 0}, False),
    ({"transistor_worst_ps": 201.0}, False),
    ({"transistor_ring_edges_min": 19}, False),
    ({"transistor_periods": 9}, False),
    ({"transistor_count": 11}, False),
])
def test_transistor_lock_needs_every_part(changes, locked):
    assert loop.transistor_locked(lock_parts(**changes)) is locked


# Open run

def fake_try(gain=800e6, offset=0.9, speed_up=0.0):
    """A held ring whose rate rises by gain from 1 GHz at offset volts."""
    calls = []

    def run_try(vctrl, index):
        calls.append(vctrl)
        rate = (1e9 + gain * (vctrl - offset)) * (1 + speed_up)
        return {"vctrl": vctrl, "rate": rate, "error": rate / 1e9 - 1}
    return run_try, calls


def test_open_search_takes_a_guess_within_tolerance():
    run_try, calls = fake_try()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        chosen, tries = loop.find_lock_voltage(pool, run_try, [0.9001, 0.8995])
    print(f"chosen {chosen['vctrl']} V after {len(tries)} tries")
    assert len(tries) == 2 and chosen["vctrl"] == 0.9001


def test_open_search_steps_to_the_lock_voltage():
    run_try, calls = fake_try(speed_up=1e-3)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        chosen, tries = loop.find_lock_voltage(pool, run_try, [0.9, 0.9005])
    print(f"tries at {calls}, chosen error {chosen['error'] * 1e6:.2f} ppm")
    assert len(tries) == 3
    assert abs(chosen["error"]) < 1e-9
    assert loop.ring_gain(tries) == pytest.approx(800e6 * 1.001)


def test_open_search_fails_after_its_tries():
    calls = []

    def run_try(vctrl, index):
        calls.append(vctrl)
        rate = 1e9 * (1.01 + 1e-6 * len(calls))
        return {"vctrl": vctrl, "rate": rate, "error": rate / 1e9 - 1}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        with pytest.raises(loop.BenchError, match="in 5 tries"):
            loop.find_lock_voltage(pool, run_try, [0.9, 0.91])
    assert len(calls) == loop.OPEN_TRIES


def test_open_search_fails_on_a_falling_rate():
    run_try, _ = fake_try(gain=-800e6, offset=0.5)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        with pytest.raises(loop.BenchError, match="does not rise"):
            loop.find_lock_voltage(pool, run_try, [0.9, 0.91])


@pytest.mark.parametrize("order", [0, 1])
def test_secant_takes_the_nearest_tries_in_either_order(order):
    tries = [{"vctrl": 0.80, "rate": 0.95e9}, {"vctrl": 0.90, "rate": 1.0002e9}, {"vctrl": 0.91, "rate": 1.0084e9}]
    for entry in tries:
        entry["error"] = entry["rate"] / 1e9 - 1
    ordered = tries if order == 0 else tries[::-1]
    assert loop.next_voltage(ordered) == pytest.approx(0.90 - 0.0002e9 / 0.82e9)
    assert loop.next_voltage(ordered, 1.0084e9 - 0.41e6) == pytest.approx(0.91 - 0.41e6 / 0.82e9)


@pytest.mark.parametrize("order", [0, 1])
def test_ring_gain_is_the_slope_through_every_try_in_either_order(order):
    tries = [{"vctrl": 0.80, "rate": 0.95e9}, {"vctrl": 0.90, "rate": 1.03e9}, {"vctrl": 0.85, "rate": 0.99e9}]
    ordered = tries if order == 0 else tries[::-1]
    assert loop.ring_gain(ordered) == pytest.approx(0.8e9)


def test_ring_gain_fails_on_one_level_or_a_falling_rate():
    with pytest.raises(loop.BenchError, match="no second try"):
        loop.ring_gain([{"vctrl": 0.9, "rate": 1e9}, {"vctrl": 0.9, "rate": 1.001e9}])
    with pytest.raises(loop.BenchError, match="gain is"):
        loop.ring_gain([{"vctrl": 0.9, "rate": 1e9}, {"vctrl": 0.91, "rate": 0.99e9}])


def fake_confirm(gain=800e6, offset=0.9, creep=0.0):
    """A confirm run of the held ring of fake_try, reading creep (relative) faster than a short try."""
    calls = []

    def run_confirm(vctrl, index):
        calls.append(vctrl)
        rate = (1e9 + gain * (vctrl - offset)) * (1 + creep)
        return {"vctrl": vctrl, "rate": rate, "error": rate / 1e9 - 1}
    return run_confirm, calls


def test_open_search_confirms_where_the_short_tries_meet_the_target(monkeypatch):
    monkeypatch.setattr(loop, "OPEN_CREEP", 0.0)
    run_try, tries_at = fake_try()
    run_confirm, confirms_at = fake_confirm(creep=1e-5)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        chosen, tries, confirms = loop.open_search(pool, run_try, run_confirm, [0.9001, 0.8995])
    print(f"short tries at {tries_at}, confirms at {confirms_at}")
    assert len(tries) == 2 and len(confirms) == 1 and chosen is confirms[0]
    assert chosen["vctrl"] == pytest.approx(0.9, abs=1e-9)
    assert chosen["creep"] == pytest.approx(1e-5 * 1e9, rel=1e-3)


@pytest.mark.parametrize("expected", [0.0, -1.2e-3])
def test_open_search_corrects_its_target_by_the_confirm_runs_creep(monkeypatch, expected):
    monkeypatch.setattr(loop, "OPEN_CREEP", expected)
    run_try, tries_at = fake_try()
    run_confirm, confirms_at = fake_confirm(creep=-1.2e-3)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        chosen, tries, confirms = loop.open_search(pool, run_try, run_confirm, [0.8999, 0.9002])
    print(f"short tries at {tries_at}, confirms at {confirms_at}, chosen error {chosen['error'] * 1e6:.2f} ppm")
    assert len(confirms) == (2 if expected == 0.0 else 1)
    assert abs(chosen["error"]) < 5e-6


def test_open_search_fails_when_no_confirm_run_meets_the_tolerance():
    run_try, _ = fake_try()
    calls = []

    def run_confirm(vctrl, index):
        calls.append(vctrl)
        rate = 1e9 * (1.01 + 1e-3 * len(calls))
        return {"vctrl": vctrl, "rate": rate, "error": rate / 1e9 - 1}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        with pytest.raises(loop.BenchError, match="no confirm run"):
            loop.open_search(pool, run_try, run_confirm, [0.8999, 0.9002])
    assert len(calls) == loop.OPEN_CONFIRMS


def test_held_state_moves_vctrl_and_the_plate(tmp_path):
    source = tmp_path / "state.ic"
    source.write_text("* Intermediate Transient Solution\n.ic v(vdd) = 1.8\n.ic v(xcore.vctrl) = 0.913684\n"
                      ".ic v(xcore.xfilter.plate) = 0.91368\n.ic v(xcore.xvco.ring1) = 0.4\n")
    text = loop.held_state(source, tmp_path / "try/start.ic", 0.912345).read_text()
    print(text)
    assert ".ic v(xcore.vctrl) = 0.912345\n" in text
    assert ".ic v(xcore.xfilter.plate) = 0.912345\n" in text
    assert ".ic v(vdd) = 1.8\n" in text and ".ic v(xcore.xvco.ring1) = 0.4\n" in text


def test_held_state_fails_without_the_plate(tmp_path):
    source = tmp_path / "state.ic"
    source.write_text(".ic v(vdd) = 1.8\n.ic v(xcore.vctrl) = 0.913684\n")
    with pytest.raises(loop.BenchError, match="1 of the lines"):
        loop.held_state(source, tmp_path / "start.ic", 0.91)


def test_open_window_rate_over_the_last_ten_cycles():
    stop = 325e-9
    rate = 1.0003e9
    out = np.concatenate([np.arange(50e-9, 120e-9, 1 / 0.99e9), 120e-9 + np.arange(1, 205) / rate])
    fb = out[::loop.N]
    measured, divided = loop.open_window(np.array([0.0, stop]), out, fb, stop)
    print(f"rate {measured / 1e6:.4f} MHz over {divided.size} divided edges")
    assert measured == pytest.approx(rate, rel=1e-9)
    with pytest.raises(loop.BenchError, match="clk_out edges"):
        loop.open_window(np.array([0.0, stop]), out[out < 200e-9], fb, stop)


@pytest.mark.parametrize("offset, shift", [(-14e-12, -100e-12), (80e-12, 100e-12)])
def test_transistor_rises_place_the_first_edge_and_the_step(offset, shift):
    period = 20.0004e-9
    opened = {"divided": 300e-9 + period * np.arange(-9, 1), "divided_period": period, "end": 301e-9,
              "ref_delay": 0.75e-9}
    rises, first = loop.transistor_rises(opened, offset, shift)
    compared = np.array(rises[loop.RESTART_EDGE + 1:])
    print(f"first source edge {first * 1e9:.4f} ns")
    assert first + opened["ref_delay"] + offset == pytest.approx(300e-9 + period)
    assert min(first + opened["ref_delay"], first + opened["ref_delay"] + offset) > opened["end"] + loop.HOLD_MARGIN
    steps = np.diff(compared)
    assert np.allclose(np.delete(steps, loop.STEP_EDGE - 1), loop.T_REF)
    assert steps[loop.STEP_EDGE - 1] == pytest.approx(loop.T_REF + shift)
    assert rises[:loop.RESTART_EDGE + 1] == [loop.edge_time(k) for k in range(loop.RESTART_EDGE + 1)]


def test_transistor_rises_skip_a_divided_edge_too_near_the_release():
    period = 20e-9
    opened = {"divided": 300e-9 + period * np.arange(-9, 1), "divided_period": period, "end": 319e-9,
              "ref_delay": 0.75e-9}
    _, first = loop.transistor_rises(opened, 0.0, STEPPED)
    assert first + opened["ref_delay"] == pytest.approx(340e-9)


def test_settled_offset_is_the_mean_of_the_last_cycles():
    waves, errors = restart_record(cycles=40)
    assert loop.settled_offset(waves, VDD) == pytest.approx(np.mean(errors[-loop.OFFSET_CYCLES:]), abs=0.01e-12)


# Restart and compared errors

def restart_record(drop=None, cycles=30):
    """Reference edges from the start, divided edges from the restart on with a decaying error."""
    ref = loop.FIRST_EDGE + BUFFER_DELAY + loop.T_REF * np.arange(cycles)
    after = np.arange(loop.RESTART_EDGE, cycles)
    errors = 0.5e-9 * 0.8 ** (after - loop.RESTART_EDGE) + 20e-12
    fb = ref[after] + errors
    if drop is not None:
        fb = np.delete(fb, drop)
    time = np.arange(0, ref[-1] + 9e-9, 10e-12)
    waves = {"time": time, "v(xcore.ref_pfd)": ramps(time, ref), "v(div_clk)": ramps(time, fb),
             "v(clk_out)": np.zeros(time.size)}
    return waves, errors


def test_compared_errors_start_at_the_restart_edge():
    waves, errors = restart_record()
    compared = loop.compared_errors(waves, VDD, 20)
    print(f"compared errors in ps: {np.round(compared[:5] * 1e12, 2).tolist()} ...")
    assert compared.size == 20
    assert np.allclose(compared, errors[:20], atol=0.01e-12)


def test_compared_errors_fail_on_an_unpaired_edge():
    waves, _ = restart_record(drop=4)
    with pytest.raises(loop.BenchError):
        loop.compared_errors(waves, VDD, 20)


def test_first_error_is_the_restart_pair():
    ref = loop.FIRST_EDGE + 0.45e-9 + loop.T_REF * np.arange(8)
    restart = ref[loop.RESTART_EDGE]
    assert loop.reference_at(ref, loop.T_FIRST) == pytest.approx(restart)
    for lag in (0.6e-9, -0.3e-9):
        fb = restart + lag + loop.T_REF * np.arange(3)
        print(f"lag {lag * 1e9:.1f} ns: first error {loop.first_error(ref, fb) * 1e9:.3f} ns")
        assert loop.first_error(ref, fb) == pytest.approx(lag)


def test_first_error_fails_without_the_restart_reference_edge():
    ref = np.delete(loop.FIRST_EDGE + 0.45e-9 + loop.T_REF * np.arange(8), loop.RESTART_EDGE)
    fb = loop.T_FIRST + 1e-9 + loop.T_REF * np.arange(3)
    with pytest.raises(loop.BenchError, match="no reference edge"):
        loop.reference_at(ref, loop.T_FIRST)
    with pytest.raises(loop.BenchError, match="no reference edge"):
        loop.first_error(ref, fb)


def test_first_error_fails_without_a_divided_edge():
    ref = loop.FIRST_EDGE + 0.45e-9 + loop.T_REF * np.arange(8)
    fb = loop.T_FIRST + 15e-9 + loop.T_REF * np.arange(3)
    with pytest.raises(loop.BenchError, match="no divided edge"):
        loop.first_error(ref, fb)


# Ring runs and calibration

def test_counts_run_each_band_and_tap_once(monkeypatch, tmp_path):
    runs = []
    monkeypatch.setattr(loop, "ring_curve", fake_ring_curve(lambda band, level: 1e9 + 0.1e9 * (level - 0.8), runs))
    counts = loop.RingCounts(ring_setup(), TAPS, tmp_path)
    assert counts(5, "mid", 32) == 32
    assert counts(5, "mid", 32) == 32
    assert counts(5, "low", 128) == math.floor(0.98e9 * 128 * 20e-9 / 20)
    assert counts(5, "high", 128) == math.floor(1.02e9 * 128 * 20e-9 / 20)
    print(f"runs: {runs}")
    assert runs == [(5, 1, "ring_band5_run1"), (5, 4, "ring_band5_run2")]
    assert counts.curves[5][0] == pytest.approx([0.6, 0.7, 0.8, 0.9, 1.0])
    with pytest.raises(loop.BenchError):
        counts(5, "top", 32)


def test_calibration_takes_band_and_trim_from_the_model(monkeypatch, tmp_path):
    centres = {band: 0.8e9 + 0.06e9 * band for band in range(8)}
    runs = []
    monkeypatch.setattr(loop, "load_model", stub_model)
    monkeypatch.setattr(loop, "ring_curve",
                        fake_ring_curve(lambda band, level: centres[band] * (1 + 0.5 * (level - 0.8)), runs))
    result, counts = loop.calibrate(ring_setup(), TAPS, tmp_path)
    print(f"band {result.band}, steps {result.steps}")
    assert result.band == 3
    assert result.band in counts.curves
    assert [step[:2] for step in result.steps[:3]] == [(4, "mid"), (2, "mid"), (3, "mid")]


def test_calibration_fails_on_a_model_failure(monkeypatch, tmp_path):
    model = stub_model()
    model.calibrate = lambda count, n: Calibration(band=0, trim=16, c1=0, c2=0, retried=True, fail="no_band",
                                                   steps=[])
    monkeypatch.setattr(loop, "load_model", lambda: model)
    with pytest.raises(loop.BenchError, match="no_band"):
        loop.calibrate(ring_setup(), TAPS, tmp_path)


def test_missing_model_fails(monkeypatch):
    import soncorepll
    monkeypatch.setitem(sys.modules, "soncorepll.model", None)
    monkeypatch.delattr(soncorepll, "model", raising=False)
    with pytest.raises(loop.BenchError):
        loop.load_model()


def test_model_corner_holds_the_measured_band(monkeypatch, tmp_path):
    monkeypatch.setattr(loop, "ring_curve", fake_ring_curve(lambda band, level: 1e9 + level * 1e8, []))
    counts = loop.RingCounts(ring_setup(), TAPS, tmp_path)
    counts(4, "mid", 32)
    counts(5, "low", 128)
    pump = {"vctrl": [0.8, 0.9], "trim": [14], "up_a": [[28e-6] * 2], "dn_a": [[28e-6] * 2],
            "boost_up_a": [[84e-6] * 2], "boost_dn_a": [[84e-6] * 2]}
    passives = {"r1": 14e3, "c1": 22.8e-12, "c2": 1.52e-12, "r1b": 14e3}
    setup = {"corner": "tt", "vdd": 1.8, "process": "tt", "temp": 27}
    corner = loop.model_corner(stub_model(), setup, TAPS, passives, pump, counts, 5, 0.4e-9)
    name, vdd, taps, bands, pump_table, filter_values = corner.args
    assert (name, vdd, taps, filter_values) == ("tt", 1.8, TAPS, passives)
    assert list(bands) == [5]
    assert bands[5][0] == pytest.approx([0.6, 0.7, 0.8, 0.9, 1.0])
    assert corner.restart_lag_s == 0.4e-9
    assert corner.generated_by == "python3 benches/loop.py --corner tt"


# Command line

def test_too_few_cycles_exit_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches/loop.py"), "--cycles", "83", "--dir", str(tmp_path)],
                            capture_output=True, text=True, timeout=120)
    print(f"exit {result.returncode}: {result.stderr.strip()}")
    assert result.returncode != 0
    assert "--cycles" in result.stderr
    assert not any(tmp_path.iterdir())


# Static phase error from the transistor runs

C1 = 22.8e-12
C2 = 1.52e-12


def charge_points(zero=-41.5e-12, slope=20e-6, count=20, scatter=0.005e-15):
    """Phase errors over a step's spread and the charge on a known line, with a small alternating scatter."""
    errors = np.linspace(-160e-12, 60e-12, count)
    charges = slope * (errors - zero) + scatter * (-1.0) ** np.arange(count)
    return errors, charges


def test_charge_line_gives_the_known_zero_and_slope():
    errors, charges = charge_points()
    line = loop.charge_line(errors, charges)
    print(f"zero {line['zero_s'] * 1e12:.3f} ps, slope {line['slope_a'] * 1e6:.3f} uA, "
          f"residual {line['residual_c'] * 1e15:.4f} fC over {line['cycles']} cycles")
    assert line["zero_s"] == pytest.approx(-41.5e-12, abs=0.2e-12)
    assert line["slope_a"] == pytest.approx(20e-6, rel=1e-3)
    assert line["residual_c"] == pytest.approx(0.005e-15, rel=0.05)
    assert line["cycles"] == 20


def test_charge_line_keeps_the_sign_of_a_late_zero():
    errors, charges = charge_points(zero=+30e-12, slope=10e-6)
    line = loop.charge_line(errors[::-1], charges[::-1])
    assert line["zero_s"] == pytest.approx(30e-12, abs=0.2e-12)
    assert line["slope_a"] == pytest.approx(10e-6, rel=1e-3)


def test_charge_line_fails_on_too_few_cycles():
    errors, charges = charge_points(count=loop.FIT_MIN_CYCLES - 1)
    with pytest.raises(loop.BenchError, match="cycles behind the charge line"):
        loop.charge_line(errors, charges)
    errors, charges = charge_points(count=loop.FIT_MIN_CYCLES)
    assert loop.charge_line(errors, charges)["cycles"] == loop.FIT_MIN_CYCLES


def test_charge_line_fails_on_a_large_residual():
    errors, charges = charge_points(scatter=0.3e-15)
    with pytest.raises(loop.BenchError, match="fC rms"):
        loop.charge_line(errors, charges)


@pytest.mark.parametrize("garble", ["nan_error", "nan_charge", "length", "flat", "falling"])
def test_charge_line_fails_on_garbled_input(garble):
    errors, charges = charge_points()
    if garble == "nan_error":
        errors[3] = math.nan
    elif garble == "nan_charge":
        charges[5] = math.inf
    elif garble == "length":
        charges = charges[:-1]
    elif garble == "flat":
        errors[:] = -40e-12
    else:
        charges = -charges
    with pytest.raises(loop.BenchError):
        loop.charge_line(errors, charges)


def charged_record(errors, zero, slope, start=300e-9, ref_delay=0.75e-9):
    """A transistor run whose plate and vctrl step after each reference edge by the charge of the line through
    zero and slope, with a pulse on vctrl inside each cycle that the cycle's bounds do not see."""
    ref = start + ref_delay + loop.T_REF * np.arange(errors.size + 1)
    time = np.arange(start - 5e-9, ref[-1] + 3e-9, 10e-12)
    plate = np.full(time.size, 0.9)
    vctrl = np.full(time.size, 0.9)
    for edge, error in zip(ref, errors):
        move = slope * (error - zero) / (C1 + C2)
        after = time > edge + 0.5e-9
        plate[after] += move
        vctrl[after] += move
        vctrl += 0.05 * ((time > edge) & (time < edge + 1e-9))
    return {"time": time, "v(xcore.xfilter.plate)": plate, "v(xcore.vctrl)": vctrl}, ref


def test_transistor_spe_takes_every_cycle_of_both_runs():
    stepped_errors = np.array([-40, -42, -140, -120, -100, -85, -72, -63, -56, -51, -47]) * 1e-12
    unstepped_errors = np.array([-40, -41, -41.5, -42, -42, -41.8, -41.6, -41.5, -41.4, -41.5, -41.5]) * 1e-12
    passives = {"c1": C1, "c2": C2}
    runs = []
    for errors in (stepped_errors, unstepped_errors):
        waves, ref = charged_record(errors[:-1], -41.5e-12, 19.6e-6)
        runs.append((waves, ref, errors))
    figures = loop.transistor_spe(runs, passives, 18.4e-6)
    print(figures)
    assert figures["spe_signed_ps"] == pytest.approx(-41.5, abs=0.05)
    assert figures["spe_ps"] == pytest.approx(41.5, abs=0.05)
    assert figures["spe_slope_ua"] == pytest.approx(19.6, rel=1e-3)
    assert figures["spe_slope_pct"] == pytest.approx(100 * 19.6 / 18.4, rel=1e-3)
    assert figures["spe_cycles"] == 20
    assert figures["spe_residual_fc"] < 0.01


def test_cycle_charges_use_c1_on_the_plate_and_c2_on_vctrl():
    ref = np.array([10e-9, 30e-9, 50e-9])
    time = np.linspace(0, 60e-9, 601)
    waves = {"time": time, "v(xcore.xfilter.plate)": 0.9 + 1e-3 * (time > 20e-9),
             "v(xcore.vctrl)": 0.9 + 2e-3 * (time > 40e-9)}
    charges = loop.cycle_charges(waves, ref, C1, C2)
    assert charges == pytest.approx([C1 * 1e-3, C2 * 2e-3])


def test_cycle_charges_fail_outside_the_record():
    ref = np.array([10e-9, 30e-9, 50e-9])
    time = np.linspace(9e-9, 60e-9, 101)
    waves = {"time": time, "v(xcore.xfilter.plate)": np.full(time.size, 0.9),
             "v(xcore.vctrl)": np.full(time.size, 0.9)}
    with pytest.raises(loop.BenchError, match="does not cover"):
        loop.cycle_charges(waves, ref, C1, C2)


def test_the_shared_part_ends_before_either_third_edge():
    first = 400e-9
    split = loop.split_time(first)
    for shift in (-loop.STEP_SIZE, 0.0, loop.STEP_SIZE):
        third = first + loop.STEP_EDGE * loop.T_REF + shift
        assert third - split >= loop.SPLIT_LEAD - 1e-15
    assert split > first + (loop.STEP_EDGE - 1) * loop.T_REF + loop.T_REF / 2


# Cold start of the logic

def straight_corner_data():
    return json.loads((ROOT / "tests/cases/corner_straight.json").read_text())


def straight_ring(data, runs):
    """ring_curve on the straight corner's bands, through the model's own curve so the levels read alike."""
    curves = {entry["band"]: Curve(entry["vctrl"], entry["freq_hz"]) for entry in data["bands"]}
    return fake_ring_curve(lambda band, level: float(curves[band](level)), runs)


def loop_setup(data):
    return {"corner": "straight", "vdd": 1.8, "process": "tt", "temp": 27, "vmid": data["taps"]["vmid"]}


def test_cold_start_runs_only_the_levels_that_the_logic_holds(monkeypatch, tmp_path):
    from soncorepll import closed_loop, logic, model
    data = straight_corner_data()
    runs = []
    monkeypatch.setattr(loop, "ring_curve", straight_ring(data, runs))
    result, counts = loop.calibrate(ring_setup(), data["taps"], tmp_path)
    band, trim = loop.cold_start_codes(loop_setup(data), data["taps"], data["filter"], counts)
    print(f"curves give band {result.band}, trim {result.trim}; the logic sets band {band}, trim {trim}")
    print(f"ring runs: {runs}")

    # The logic on the whole corner sets the same codes
    whole = model.Corner.from_dict(data)
    assert (band, trim) == closed_loop.calibrated(logic.Logic(), model.Loop(whole, n=loop.N), loop.N,
                                                  loop.LOGIC_CYCLES)

    # Only a band that the loop may run in holds its whole curve, and every other level is a tap
    taps = list(data["taps"].values())
    for measured_band, levels in counts.points.items():
        if measured_band not in counts.curves:
            assert all(min(abs(level - tap) for tap in taps) < 1e-9 for level in levels)
    assert sum(count for _, count, _ in runs) == sum(len(levels) for levels in counts.points.values())
    assert sum(count for _, count, _ in runs) < 5 * len(counts.points)


def test_cold_start_measures_a_band_that_only_the_logic_visits(monkeypatch, tmp_path):
    data = straight_corner_data()
    runs = []
    monkeypatch.setattr(loop, "ring_curve", straight_ring(data, runs))
    counts = loop.RingCounts(ring_setup(), data["taps"], tmp_path)
    loop.cold_start_codes(loop_setup(data), data["taps"], data["filter"], counts)
    assert counts.points and runs
    assert {band for band, _, _ in runs} == set(counts.points)


class FakeLogic:
    """A logic whose cold start raises no boost, with a CALFAIL word to read back."""

    def __init__(self, calfail):
        self.calfail = calfail

    def apb_read(self, address):
        from soncorepll import logic
        assert address == logic.CALFAIL
        return self.calfail, False


def failing_modules(calfail=0, error=None):
    from soncorepll import logic

    def calibrated(controller, ring, n, cycles):
        if error is not None:
            raise error
        return None
    closed_loop = types.SimpleNamespace(calibrated=calibrated)
    fake = types.SimpleNamespace(Logic=lambda: FakeLogic(calfail), LogicError=logic.LogicError,
                                 CALFAIL=logic.CALFAIL, fail_cause=logic.fail_cause)
    return lambda: (closed_loop, fake)


@pytest.mark.parametrize("calfail, error, message", [
    (0b011, None, "cal_fail, cause no_band"),
    (0b101, None, "cal_fail, cause trim_range"),
    (0, None, "no boost within 2000"),
])
def test_a_failed_cold_start_fails_the_bench(monkeypatch, tmp_path, calfail, error, message):
    data = straight_corner_data()
    monkeypatch.setattr(loop, "ring_curve", straight_ring(data, []))
    monkeypatch.setattr(loop, "logic_modules", failing_modules(calfail, error))
    counts = loop.RingCounts(ring_setup(), data["taps"], tmp_path)
    counts(4, "mid", 32)
    with pytest.raises(loop.BenchError, match=message):
        loop.cold_start_codes(loop_setup(data), data["taps"], data["filter"], counts)


def test_a_logic_error_fails_the_bench(monkeypatch, tmp_path):
    from soncorepll import logic
    data = straight_corner_data()
    monkeypatch.setattr(loop, "ring_curve", straight_ring(data, []))
    monkeypatch.setattr(loop, "logic_modules", failing_modules(error=logic.LogicError("library gone")))
    counts = loop.RingCounts(ring_setup(), data["taps"], tmp_path)
    counts(4, "mid", 32)
    with pytest.raises(loop.BenchError, match="library gone"):
        loop.cold_start_codes(loop_setup(data), data["taps"], data["filter"], counts)


def test_a_real_cold_start_on_a_slow_ring_fails(monkeypatch, tmp_path):
    data = straight_corner_data()
    slow = dict(data, bands=[dict(entry, freq_hz=[0.2 * f for f in entry["freq_hz"]]) for entry in data["bands"]])
    monkeypatch.setattr(loop, "ring_curve", straight_ring(slow, []))
    counts = loop.RingCounts(ring_setup(), data["taps"], tmp_path)
    with pytest.raises(loop.BenchError, match="cold start"):
        loop.cold_start_codes(loop_setup(data), data["taps"], data["filter"], counts)


def test_a_failed_cold_start_exits_non_zero(monkeypatch, tmp_path, capsys):
    data = straight_corner_data()
    folder = tmp_path / "run"
    setup = types.SimpleNamespace(vdd=1.8, temp=27.0, process="tt", header=lambda temp, vdd: tmp_path / "header")
    monkeypatch.setattr(loop, "Setup", lambda corner, where: setup)
    monkeypatch.setattr(loop, "cell_includes", lambda: {})
    monkeypatch.setattr(loop, "measure_taps", lambda *args: (data["taps"], data["filter"]))
    monkeypatch.setattr(loop, "ring_curve", straight_ring(data, []))
    monkeypatch.setattr(loop, "logic_modules", failing_modules(0b011))
    monkeypatch.setattr(sys, "argv", ["loop.py", "--corner", "tt", "--dir", str(folder)])
    assert loop.main() == 1
    output = capsys.readouterr().out
    print(output)
    assert "loop: FAILED: the logic's cold start failed with cal_fail, cause no_band" in output
    assert "bench_cpu_min" not in output


def test_open_search_stops_on_a_pair_that_brackets_the_target():
    run_try, calls = fake_try()
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        chosen, tries = loop.find_lock_voltage(pool, run_try, [0.8997, 0.9004])
    print(f"tries at {calls}")
    assert len(tries) == 2
    assert loop.next_voltage(tries) == pytest.approx(0.9)


def test_a_ring_try_runs_the_ring_alone_at_the_fine_step(monkeypatch):
    seen = {}

    def ring_curve(setup, band, temp, vdd, folder, points, step, point_time):
        seen.update(band=band, points=list(points), step=step, point_time=point_time)
        return {"freq_hz": [1.0004e9], "stats": {"analysis_s": 12.0}}

    class RingSetup:
        temp, vdd = 27.0, 1.8

    monkeypatch.setattr(loop, "ring_curve", ring_curve)
    entry = loop.ring_try(RingSetup(), 5, 0.9207, Path("try"))
    print(entry, seen)
    assert seen == {"band": 5, "points": [0.9207], "step": loop.STEP_FINE, "point_time": loop.TRY_TIME}
    assert entry["error"] == pytest.approx(4e-4, rel=1e-9)
    assert entry["vctrl"] == 0.9207 and entry["stats"]["analysis_s"] == 12.0
