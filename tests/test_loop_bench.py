"""Loop bench helpers"""

import math
import sys
import types
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from soncorepll import measure  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402


def reference_edges(pwl):
    values = [float(word) for word in pwl[len("pwl("):-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    rising = np.flatnonzero((levels[:-1] == 0) & (levels[1:] > 0))
    return times[rising]


def square(time, edges, width=5e-9):
    high = np.zeros(time.size, dtype=bool)
    for edge in edges:
        high |= (time >= edge) & (time < edge + width)
    return np.where(high, 1.8, 0.0)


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


class StubAcquisition:
    calls = []

    def __call__(self, corner, band, trim, n=20, phase_error_s=2e-9, vctrl0=None, boost_cycles=64, cycles=125,
                 ring_scale=1.0):
        self.calls.append({"corner": corner, "band": band, "trim": trim, "n": n, "phase": phase_error_s,
                           "vctrl0": vctrl0, "boost_cycles": boost_cycles, "cycles": cycles,
                           "ring_scale": ring_scale})
        return phase_error_s * 0.5 ** np.arange(cycles)


def stub_model():
    return types.SimpleNamespace(
        calibrate=stub_calibrate, acquisition=StubAcquisition(),
        Corner=lambda *args, **fields: types.SimpleNamespace(args=args, **fields))


# Netlist sources

@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A project tree with every netlist that sources() may name."""
    monkeypatch.setattr(loop, "ROOT", tmp_path)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    paths = [loop.COMMON_STAND_IN, loop.DIVIDER, loop.CORE, "build/header/tt.spice"]
    paths += [path for pair in loop.CELLS.values() for path in pair]
    for path in paths:
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text("* netlist\n")
    return tmp_path


def test_sources_take_every_cell_from_its_schematic(tree):
    header, includes = loop.sources("tt")
    print(f"includes: {includes}")
    assert header == str(tree / "build/header/tt.spice")
    expected = [str(tree / schematic) for schematic, _ in loop.CELLS.values()]
    assert includes == expected + [str(tree / loop.DIVIDER), str(tree / loop.CORE)]


def test_sources_swap_named_cells_for_stand_ins(tree):
    _, includes = loop.sources("tt", ["ring_vco"])
    assert includes[0] == str(tree / loop.COMMON_STAND_IN)
    assert str(tree / "benches/behavioural/ring_vco.spice") in includes
    assert str(tree / "build/xschem/ring_vco.spice") not in includes
    assert str(tree / "build/xschem/pfd.spice") in includes
    assert includes[-2:] == [str(tree / loop.DIVIDER), str(tree / loop.CORE)]


def test_sources_swap_the_whole_divider_chain(tree):
    _, includes = loop.sources("tt", ["divider"])
    assert includes.count(str(tree / "benches/behavioural/divider.spice")) == 1
    assert str(tree / loop.DIVIDER) not in includes
    assert not any("div23_cell" in path or "divider_control" in path for path in includes)


def test_sources_use_the_signoff_listing(tree, monkeypatch):
    listing = tree / "cells.spice"
    listing.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(listing))
    _, includes = loop.sources("tt")
    assert includes == [str(listing), str(tree / loop.DIVIDER), str(tree / loop.CORE)]


def test_sources_fail_on_a_missing_netlist(tree):
    (tree / "build/xschem/bias.spice").unlink()
    with pytest.raises(loop.BenchError):
        loop.sources("tt")


def test_spur_is_given_only_for_extracted_pfd_and_pump(tmp_path, monkeypatch):
    listing = tmp_path / "cells.spice"
    listing.write_text('.include "/p/build/xschem/pfd.spice"\n.include "/p/build/xschem/charge_pump.spice"\n')
    monkeypatch.setenv("SIGNOFF_NETLIST", str(listing))
    assert not loop.drawn(["pfd", "charge_pump"])
    listing.write_text('.include "/p/build/extracted/pfd.spice"\n.include "/p/build/xschem/charge_pump.spice"\n')
    assert not loop.drawn(["pfd", "charge_pump"])
    listing.write_text('.include "/p/build/extracted/pfd.spice"\n.include "/p/build/extracted/charge_pump.spice"\n')
    assert loop.drawn(["pfd", "charge_pump"])
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert not loop.drawn(["pfd", "charge_pump"])


# Sources and runs that continue one another

def test_pwl_starts_from_the_value_at_its_start():
    text = loop.pwl([(0.0, 0.0), (10e-9, 1.0), (20e-9, 1.0), (30e-9, 0.0)], start=5e-9)
    values = [float(word) for word in text[len("pwl("):-1].split()]
    assert values[:2] == [0.0, pytest.approx(0.5)]
    assert values[2::2] == [pytest.approx(5e-9), pytest.approx(15e-9), pytest.approx(25e-9)]
    assert loop.pwl([(0.0, 0.0), (1e-9, 1.8)], start=2e-9) == "dc 1.8"


def test_reference_keeps_its_period_and_moves_after_the_first_compared_edge():
    edges = reference_edges(loop.reference_pwl(1.8, 2e-9, 800e-9))
    assert np.allclose(np.diff(edges[:6]), loop.T_REF)
    moved = edges[edges > loop.T_FIRST - 1e-9]
    assert moved[0] == pytest.approx(loop.T_FIRST + 2e-9)
    assert np.allclose(np.diff(moved), loop.T_REF)


def test_reference_moves_the_other_way_for_a_negative_shift():
    edges = reference_edges(loop.reference_pwl(1.8, -3e-9, 800e-9))
    assert edges[edges > loop.T_CLOSE][0] == pytest.approx(loop.T_FIRST - 3e-9)


def test_reference_from_a_later_start_keeps_its_edges():
    whole = reference_edges(loop.reference_pwl(1.8, -1e-9, 800e-9))
    later = reference_edges(loop.reference_pwl(1.8, -1e-9, 800e-9, start=loop.T_SPLIT)) + loop.T_SPLIT
    assert later.size > 5
    assert np.allclose(later, whole[whole > loop.T_SPLIT])


def test_sequence_keeps_its_order_and_closes_after_the_bias_settles():
    sequence = [loop.T_RAMP, loop.T_SYNC, loop.T_RELEASE, loop.T_RESTART, loop.T_SPLIT,
                loop.T_CLOSE, loop.T_FIRST]
    print(f"sequence in ns: {[round(t * 1e9) for t in sequence]}")
    assert sequence == sorted(sequence)
    assert loop.T_CLOSE - loop.T_RAMP >= 500e-9
    assert loop.T_RAMP < loop.RING_WINDOW[0] < loop.RING_WINDOW[1] <= loop.T_RELEASE


def test_joined_runs_drop_the_shared_point():
    first = {"time": np.array([0.0, 1e-9, 2e-9]), "v(a)": np.array([0.0, 1.0, 2.0])}
    second = {"time": np.array([0.0, 1e-9]), "v(a)": np.array([2.0, 3.0])}
    joined = loop.join_waves([(0.0, first), (2e-9, second)])
    assert np.allclose(joined["time"], [0.0, 1e-9, 2e-9, 3e-9])
    assert np.allclose(joined["v(a)"], [0.0, 1.0, 2.0, 3.0])


def test_statistics_are_read_from_the_log():
    text = "Transient timepoints = 23748\nTransient iterations = 102737\nTransient load time = 151.3\n"
    stats = loop.statistics(text)
    assert stats == {"points": 23748, "iterations": 102737, "load_s": 151.3}


# Initial phase error

def test_first_error_is_feedback_minus_reference():
    time = np.linspace(loop.T_FIRST - 170e-9, loop.T_FIRST + 80e-9, 250001)
    ref = [loop.T_FIRST - 20e-9 * k for k in range(8, 0, -1)] + [loop.T_FIRST, loop.T_FIRST + 20e-9]
    late = [loop.T_RESTART + 2e-9, loop.T_FIRST + 2.3e-9, loop.T_FIRST + 22.3e-9]
    waves = {"time": time, "v(xcore.ref_pfd)": square(time, ref), "v(div_clk)": square(time, late)}
    assert loop.initial_error(waves, 1.8) == pytest.approx(2.3e-9, abs=2e-12)
    early = [loop.T_RESTART + 2e-9, loop.T_FIRST - 1.6e-9, loop.T_FIRST + 18.4e-9]
    waves["v(div_clk)"] = square(time, early)
    assert loop.initial_error(waves, 1.8) == pytest.approx(-1.6e-9, abs=2e-12)


def test_first_error_fails_without_a_divided_edge():
    time = np.linspace(0, 200e-9, 2001)
    waves = {"time": time, "v(xcore.ref_pfd)": np.where(time % 20e-9 < 10e-9, 1.8, 0.0),
             "v(div_clk)": np.where(time < 100e-9, 1.8 * (time % 20e-9 < 10e-9), 0.0)}
    with pytest.raises(loop.BenchError):
        loop.initial_error(waves, 1.8)


@pytest.mark.parametrize("natural, error", [(0.5e-9, 2e-9), (-0.5e-9, -2e-9), (0.0, 2e-9),
                                            (3e-9, 3e-9), (-2.5e-9, -2.5e-9)])
def test_initial_error_is_at_least_the_restart_own_and_2_ns(natural, error):
    assert natural - loop.reference_shift(natural) == pytest.approx(error)


# Ring runs and calibration

def test_ring_levels_are_counted_after_they_settle():
    points, windows, stop = loop.ring_schedule([0.6, 0.8, 1.0])
    assert windows[0] == (loop.RING_START, loop.RING_START + loop.RING_COUNT)
    for index, (start, end) in enumerate(windows[1:], start=1):
        changes = [time for time, level in points if level == [0.6, 0.8, 1.0][index]]
        assert start - min(changes) == pytest.approx(loop.RING_SETTLE - loop.EDGE)
        assert end - start == pytest.approx(loop.RING_COUNT)
    assert stop > windows[-1][1]


def test_ring_frequency_and_division():
    time = np.arange(0, 100e-9, 5e-12)
    ring = np.arange(0.3e-9, 100e-9, 1e-9)
    waves = {"time": time, "v(div_in)": 0.9 - 0.9 * np.cos(2 * np.pi * 1e9 * (time - 0.05e-9)),
             "v(div_clk)": square(time, ring[::20], 10e-9)}
    frequencies, checked = loop.ring_frequencies(waves, 1.8, [(20e-9, 40e-9), (60e-9, 80e-9)])
    assert frequencies == [pytest.approx(1e9, rel=1e-6), pytest.approx(1e9, rel=1e-6)]
    assert checked >= 2
    waves["v(div_clk)"] = square(time, ring[::19], 9e-9)
    with pytest.raises(loop.BenchError):
        loop.ring_frequencies(waves, 1.8, [(20e-9, 40e-9)])


def test_counts_run_each_band_and_tap_once():
    runs = []

    def run(band, levels):
        runs.append((band, len(levels)))
        return [1.0e9 + 0.1e9 * (level - 0.8) for level in levels]

    counts = loop.RingCounts(run, {"vlow": 0.6, "vmid": 0.8, "vhigh": 1.0})
    assert counts(5, "mid", 32) == 32
    assert counts(5, "mid", 32) == 32
    assert counts(5, "low", 128) == math.floor(0.98e9 * 128 * 20e-9 / 20)
    assert counts(5, "high", 128) == math.floor(1.02e9 * 128 * 20e-9 / 20)
    assert runs == [(5, 1), (5, 5)]
    assert counts.curves[5][0] == pytest.approx([0.6, 0.7, 0.8, 0.9, 1.0])
    with pytest.raises(loop.BenchError):
        counts(5, "top", 32)


def test_calibration_takes_band_and_trim_from_the_model(monkeypatch, tmp_path):
    centres = {band: 0.8e9 + 0.06e9 * band for band in range(8)}
    monkeypatch.setattr(loop, "load_model", stub_model)

    def fake_run(band, levels):
        return [centres[band] * (1 + 0.5 * (level - 0.8)) for level in levels]

    monkeypatch.setattr(loop, "RingCounts", lambda run, taps, real=loop.RingCounts: real(fake_run, taps))
    result, counts = loop.calibrate("header", [], 1.8, {"vlow": 0.6, "vmid": 0.8, "vhigh": 1.0}, tmp_path)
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
        loop.calibrate("header", [], 1.8, {"vlow": 0.6, "vmid": 0.8, "vhigh": 1.0}, tmp_path)


def test_missing_model_fails(monkeypatch):
    import soncorepll
    monkeypatch.setitem(sys.modules, "soncorepll.model", None)
    monkeypatch.delattr(soncorepll, "model", raising=False)
    with pytest.raises(loop.BenchError):
        loop.load_model()


# Model agreement

def test_model_runs_the_same_sequence():
    model = stub_model()
    setup = {"band": 5, "trim": 14, "boost_cycles": 64}
    errors = loop.model_errors(model, "corner", setup, 0.8, 2e-9, 70, 1.02)
    assert errors[:3] == pytest.approx([2e-9, 1e-9, 0.5e-9])
    assert errors.size == 70
    assert model.acquisition.calls[-1] == {"corner": "corner", "band": 5, "trim": 14, "n": 20, "phase": 2e-9,
                                           "vctrl0": 0.8, "boost_cycles": 64, "cycles": 70, "ring_scale": 1.02}


def test_transistor_errors_start_at_the_first_compared_edge():
    time = np.arange(0, loop.T_FIRST + 130e-9, 10e-12)
    ref = np.arange(10e-9, loop.T_FIRST + 120e-9, 20e-9)
    fb = np.concatenate([ref[ref < loop.T_CLOSE], ref[ref > loop.T_CLOSE] + 1e-9])
    waves = {"time": time, "v(xcore.ref_pfd)": square(time, ref), "v(div_clk)": square(time, fb)}
    errors = loop.transistor_errors(waves, 1.8)
    assert errors.size == np.count_nonzero(ref >= loop.T_FIRST)
    assert np.allclose(errors, 1e-9, atol=20e-12)
    waves["v(div_clk)"] = square(time, np.delete(fb, -3))
    with pytest.raises(loop.BenchError):
        loop.transistor_errors(waves, 1.8)


def test_model_corner_holds_the_measured_band():
    counts = loop.RingCounts(lambda band, levels: [1e9 + level * 1e8 for level in levels],
                             {"vlow": 0.6, "vmid": 0.8, "vhigh": 1.0})
    counts(4, "mid", 32)
    counts(5, "low", 128)
    pump = {"vctrl": [0.8, 0.9], "trim": [14], "up_a": [[28e-6] * 2], "dn_a": [[28e-6] * 2],
            "boost_up_a": [[84e-6] * 2], "boost_dn_a": [[84e-6] * 2]}
    passives = {"r1": 14e3, "c1": 22.8e-12, "c2": 1.52e-12, "r1b": 14e3}
    corner = loop.model_corner(stub_model(), "tt", 1.8, 27, counts.taps, passives, pump, counts, 5, 0.4e-9)
    name, vdd, taps, bands, pump_table, filter_values = corner.args
    assert (name, vdd, filter_values) == ("tt", 1.8, passives)
    assert list(bands) == [5]
    assert bands[5][0] == pytest.approx([0.6, 0.7, 0.8, 0.9, 1.0])
    assert corner.restart_lag_s == 0.4e-9


def test_snapshot_copies_netlists_and_their_includes(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt cell a\n.ends\n")
    listing = tmp_path / "cells.spice"
    listing.write_text(f'.include "{cell}"\n* note\n')
    copies = loop.snapshot([listing, cell], tmp_path / "run")
    print(f"copies: {copies}")
    assert len(copies) == 2 and all(str(tmp_path / "run/netlists") in path for path in copies)
    assert Path(copies[0]).read_text() == f'.include "{copies[1]}"\n* note\n'
    cell.write_text(".subckt cell a b\n.ends\n")
    assert Path(copies[1]).read_text() == ".subckt cell a\n.ends\n"


def ramps(time, edges, width=5e-9, rise=100e-12):
    """Pulses with linear edges, so that their crossings fall between samples."""
    value = np.zeros(time.size)
    for edge in edges:
        value += np.clip((time - edge) / rise, 0, 1) - np.clip((time - edge - width) / rise, 0, 1)
    return 1.8 * value


@pytest.mark.parametrize("offset, wander, settled", [(50e-12, 0.0, True), (50e-12, 10e-12, True),
                                                     (50e-12, 18e-12, False), (-5e-12, 12e-12, True),
                                                     (250e-12, 0.0, False)])
def test_settle_check_is_tighter_than_the_lock_test(offset, wander, settled):
    time = np.arange(0, 1.2e-6, 20e-12)
    ref = 10e-9 + 20e-9 * np.arange(59)
    fb = ref + offset + wander * np.clip((ref - 0.79e-6) / 0.38e-6, 0, 1)
    waves = {"time": time, "v(xcore.ref_pfd)": ramps(time, ref), "v(div_clk)": ramps(time, fb)}
    result, drift, text = loop.settle_check(waves, 1.8)
    print(f"wander {wander * 1e12:.0f} ps: {text}")
    assert result == settled
    assert drift == pytest.approx(wander, abs=0.5e-12)


def test_settle_check_fails_on_a_short_record():
    time = np.arange(0, 100e-9, 20e-12)
    waves = {"time": time, "v(xcore.ref_pfd)": ramps(time, [10e-9, 30e-9]), "v(div_clk)": ramps(time, [10e-9])}
    result, drift, _ = loop.settle_check(waves, 1.8)
    assert result is False and drift == math.inf


def locked_record(settled_cycles, fine_cycles=0):
    """A record of a loop locked 30 ps late, with clk_out at N times the reference."""
    step = 10e-12
    stop = 10e-9 + (settled_cycles + fine_cycles) * 20e-9 + 5e-9
    time = np.arange(0, stop, step)
    ref = np.arange(10e-9, stop - 2e-9, 20e-9)
    out = np.arange(10e-9 + 30e-12, stop - 1e-9, 1e-9)
    waves = {"time": time, "v(xcore.ref_pfd)": ramps(time, ref), "v(div_clk)": ramps(time, ref + 30e-12),
             "v(clk_out)": ramps(time, out, width=0.5e-9, rise=50e-12), "i(vdd)": np.full(time.size, -1e-3)}
    return waves, 10e-9 + (settled_cycles - 1) * 20e-9 + 5e-9


def test_figures_are_taken_over_the_last_20_settled_cycles():
    waves, settled_stop = locked_record(40)
    figures = loop.loop_figures(waves, 1.8, settled_stop)
    print(f"figures: {figures}")
    assert figures["locked"] == 1 and figures["lock_count"] == 20
    assert figures["spe_ps"] == pytest.approx(30, abs=0.5)
    assert figures["tie_pp_ps"] < 1
    assert figures["out_edges"] == 20 * loop.N
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-6)
    assert figures["judged_steps_per_cycle"] == pytest.approx(100)


def test_figures_stop_at_the_judged_end():
    waves, settled_stop = locked_record(40, fine_cycles=10)
    waves["v(div_clk)"] = np.where(waves["time"] > settled_stop + 1e-9, 0.0, waves["v(div_clk)"])
    print(f"settled at {settled_stop * 1e9:.1f} ns, record ends at {waves['time'][-1] * 1e9:.1f} ns")
    assert loop.loop_figures(waves, 1.8, settled_stop)["locked"] == 1
    assert loop.loop_figures(waves, 1.8, waves["time"][-1])["locked"] == 0


# Held ring and pump pulses

def test_held_ring_counts_clk_out_and_averages_vctrl():
    time = np.arange(loop.T_RELEASE - 80e-9, loop.T_SPLIT, 5e-12)
    period = 1 / 0.95e9
    out = np.arange(loop.T_RELEASE - 79.9e-9, loop.T_SPLIT - 1e-9, period)
    waves = {"time": time, "v(clk_out)": ramps(time, out, width=period / 2, rise=50e-12),
             "v(xcore.vctrl)": np.full(time.size, 0.84)}
    frequency, vctrl = loop.held_ring(waves, 1.8)
    print(f"held ring {frequency / 1e6:.2f} MHz at {vctrl:.3f} V")
    assert frequency == pytest.approx(0.95e9, rel=1e-4)
    assert vctrl == pytest.approx(0.84)


def test_held_ring_fails_without_edges():
    time = np.arange(loop.T_RELEASE - 80e-9, loop.T_SPLIT, 5e-12)
    waves = {"time": time, "v(clk_out)": np.zeros(time.size), "v(xcore.vctrl)": np.full(time.size, 0.84)}
    with pytest.raises(loop.BenchError):
        loop.held_ring(waves, 1.8)


def test_ring_scale_is_held_over_curve_frequency():
    counts = loop.RingCounts(lambda band, levels: [1e9 + (level - 0.8) * 1e9 for level in levels],
                             {"vlow": 0.6, "vmid": 0.8, "vhigh": 1.0})
    counts(5, "low", 128)
    assert loop.ring_scale(counts, 5, 1.02 * 0.95e9, 0.75) == pytest.approx(1.02)


def test_pulse_schedule_pairs_each_lead_both_ways():
    normal, boosted, slots, stop = loop.pulse_schedule()
    assert normal == {"up": [(slots[0], loop.PULSE_WIDTH)], "dn": [(slots[1], loop.PULSE_WIDTH)]}
    count = len(loop.PULSE_LEADS)
    for index, lead in enumerate(loop.PULSE_LEADS):
        assert (slots[index], lead + loop.PULSE_WIDTH) in boosted["up"]
        assert (slots[index] + lead, loop.PULSE_WIDTH) in boosted["dn"]
        assert (slots[count + index], lead + loop.PULSE_WIDTH) in boosted["dn"]
        assert (slots[count + index] + lead, loop.PULSE_WIDTH) in boosted["up"]
    assert stop > max(start + width for start, width in boosted["up"] + boosted["dn"])


def test_pulse_points_rise_in_time_and_keep_the_width_at_half_swing():
    _, boosted, _, stop = loop.pulse_schedule()
    points = loop.pulse_points(1.8, boosted["up"], stop)
    times = [time for time, _ in points]
    assert times == sorted(times)
    edges = measure.edges(np.array(times), np.array([value for _, value in points]), 0.9)
    assert edges[0] == pytest.approx(loop.PULSE_START)


def test_delivered_fractions_come_from_the_pulse_charges(monkeypatch, tmp_path):
    normal, boosted, slots, stop = loop.pulse_schedule()
    pump = {"vctrl": [0.7, 0.9], "trim": [12], "up_a": [[20e-6] * 2], "dn_a": [[25e-6] * 2],
            "boost_up_a": [[60e-6] * 2], "boost_dn_a": [[55e-6] * 2]}
    fraction = {"up": 0.7, "dn": 0.8, "boost_up": 0.85, "boost_dn": 0.9}

    # Deliver each single pulse, or the lead of each pair, at its fraction over a 1 nA leak
    def fake_run(deck, folder, name):
        time = np.arange(0, stop + 5e-12, 5e-12)
        currents = {}
        for label, pulses, scale in (("normal", normal, (20e-6, 25e-6, "up", "dn")),
                                     ("boosted", boosted, (80e-6, 80e-6, "boost_up", "boost_dn"))):
            current = np.full(time.size, 1e-9)
            for leg, sign, amps, key in (("up", 1, scale[0], scale[2]), ("dn", -1, scale[1], scale[3])):
                for start, width in pulses[leg]:
                    if label == "boosted":
                        width -= loop.PULSE_WIDTH
                    current += sign * fraction[key] * amps * ((time >= start) & (time < start + width))
            currents[f"i(vmeter_{label})"] = current
        folder.mkdir(parents=True, exist_ok=True)
        loop.write_waves(folder / "pulses.txt", dict(time=time, **currents))
        return "", {}

    monkeypatch.setattr(loop, "run_ngspice", fake_run)
    delivered = loop.measure_delivered("header", [], 1.8, 12, pump, 0.8, tmp_path)
    print(f"delivered: {delivered}")
    assert delivered == pytest.approx(fraction, rel=0.02)
