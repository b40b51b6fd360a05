"""Measurement tests."""

import math
from pathlib import Path

import numpy as np
import pytest

from soncorepll.measure import (
    MeasurementError,
    edges,
    lock_state,
    phase_errors,
    read_waveforms,
    spur_dbc,
    static_phase_error,
    step_error_pct,
    supply_power,
    tie,
    tie_peak_to_peak,
)

CASES = Path(__file__).parent / "cases"
PS = 1e-12


def clock(period, count, error=0.0, start=0.0):
    """Edges of an ideal clock plus an error per edge."""
    return start + period * np.arange(count) + error


# Spur

@pytest.mark.parametrize("phase", [0.0, 0.5 * np.pi, 2.0])
@pytest.mark.parametrize("count", [45, 2001])
def test_spur_matches_tie_amplitude(phase, count):
    period, offset, amplitude = 1e-9, 50e6, 1 * PS
    times = period * np.arange(count)
    edge_times = times + amplitude * np.sin(2 * np.pi * offset * times + phase)
    expected = 20 * math.log10(math.pi / period * amplitude)
    assert abs(spur_dbc(edge_times, period, offset) - expected) < 0.1


def test_spur_rises_6db_for_twice_the_amplitude():
    period, offset = 1e-9, 50e6
    times = period * np.arange(1001)
    tone = np.sin(2 * np.pi * offset * times + 0.3)
    single = spur_dbc(times + 2 * PS * tone, period, offset)
    double = spur_dbc(times + 4 * PS * tone, period, offset)
    assert abs(double - single - 20 * math.log10(2)) < 0.01


def test_spur_ignores_period_error_and_phase():
    period, offset, amplitude = 1e-9, 50e6, 3 * PS
    times = 7e-9 + 1.0002 * period * np.arange(1001)
    edge_times = times + amplitude * np.cos(2 * np.pi * offset * times)
    expected = 20 * math.log10(math.pi / period * amplitude)
    assert abs(spur_dbc(edge_times, period, offset) - expected) < 0.1


def test_spur_of_clean_clock_is_low():
    assert spur_dbc(clock(1e-9, 1001, start=3e-9), 1e-9, 50e6) < -120


def test_spur_at_other_offset_is_low():
    period = 1e-9
    times = period * np.arange(2001)
    edge_times = times + 5 * PS * np.sin(2 * np.pi * 50e6 * times)
    assert spur_dbc(edge_times, period, 50e6) > -37

    # Allow for the second harmonic that edge-time sampling makes, 56 dB below the tone
    assert spur_dbc(edge_times, period, 100e6) < -80
    assert spur_dbc(edge_times, period, 25e6) < -80


def test_spur_needs_two_offset_periods():
    with pytest.raises(MeasurementError):
        spur_dbc(clock(1e-9, 39), 1e-9, 50e6)


def test_spur_rejects_offset_above_half_carrier():
    with pytest.raises(MeasurementError):
        spur_dbc(clock(1e-9, 1001), 1e-9, 600e6)


def test_spur_rejects_swapped_edges():
    edge_times = clock(1e-9, 1001)
    edge_times[[10, 11]] = edge_times[[11, 10]]
    with pytest.raises(MeasurementError):
        spur_dbc(edge_times, 1e-9, 50e6)


# Time-interval error

def test_tie_of_square_error():
    error = np.where(np.arange(100) % 20 < 10, 3 * PS, -1 * PS)
    result = tie(clock(1e-9, 100, error), 1e-9)
    assert abs(np.mean(result)) < 1e-18
    assert np.allclose(result, error - 1 * PS, atol=1e-16)
    assert tie_peak_to_peak(clock(1e-9, 100, error), 1e-9) == pytest.approx(4 * PS, abs=1e-16)


def test_tie_of_sawtooth_error():
    error = 0.5 * PS * (np.arange(100) % 10)
    assert tie_peak_to_peak(clock(1e-9, 100, error, start=2e-6), 1e-9) == pytest.approx(4.5 * PS, abs=1e-16)


def test_tie_shows_period_error_as_ramp():
    result = tie(clock(1.001e-9, 101), 1e-9)
    assert np.allclose(np.diff(result), 1 * PS, atol=1e-17)
    assert tie_peak_to_peak(clock(0.999e-9, 101), 1e-9) == pytest.approx(100 * PS, rel=1e-6)


def test_tie_sign_of_late_edge():
    error = np.zeros(50)
    error[20] = 5 * PS
    result = tie(clock(1e-9, 50, error), 1e-9)
    assert np.argmax(result) == 20
    assert result[20] == pytest.approx(5 * PS * 49 / 50, abs=1e-17)


def test_tie_rejects_bad_input():
    with pytest.raises(MeasurementError):
        tie([1e-9], 1e-9)
    with pytest.raises(MeasurementError):
        tie(clock(1e-9, 10), 0.0)
    with pytest.raises(MeasurementError):
        tie([0.0, 2e-9, 1e-9], 1e-9)


# Phase error

REF = clock(20e-9, 30, start=5e-9)


def test_phase_error_sign():
    assert np.allclose(phase_errors(REF, REF + 30 * PS), 30 * PS, atol=1e-18)
    assert np.allclose(phase_errors(REF, REF - 30 * PS), -30 * PS, atol=1e-18)
    assert np.allclose(phase_errors(REF + 30 * PS, REF), -30 * PS, atol=1e-18)


def test_phase_error_skips_reference_without_partner():
    feedback = np.delete(REF + 30 * PS, 12)
    assert len(phase_errors(REF, feedback)) == len(REF) - 1


def test_phase_error_pairs_one_to_one():
    feedback = np.sort(np.append(REF + 30 * PS, REF[7] + 2e-9))
    result = phase_errors(REF, feedback)
    assert len(result) == len(REF)
    assert np.allclose(result, 30 * PS, atol=1e-18)


def test_phase_error_pairs_within_half_period():
    assert np.allclose(phase_errors(REF, REF + 9.9e-9), 9.9e-9, atol=1e-18)
    result = phase_errors(REF, REF + 10.1e-9)
    assert len(result) == len(REF) - 1
    assert np.allclose(result, -9.9e-9, atol=1e-18)


def test_phase_error_fails_when_nothing_pairs():
    with pytest.raises(MeasurementError):
        phase_errors(REF, clock(20e-9, 30, start=2e-6))


def test_static_phase_error_takes_last_cycles():
    errors = np.array([10, 20, 30, 40]) * PS
    assert static_phase_error(REF[:4], REF[:4] + errors, 2) == pytest.approx(35 * PS, abs=1e-18)
    assert static_phase_error(REF[:4], REF[:4] + errors[::-1], 2) == pytest.approx(15 * PS, abs=1e-18)


def test_static_phase_error_needs_cycles():
    with pytest.raises(MeasurementError):
        static_phase_error(REF[:4], REF[:4] + 30 * PS, 5)


# Lock state

@pytest.mark.parametrize("offset", [10 * PS, -10 * PS, 0.0])
def test_lock_state_locked(offset):
    state = lock_state(REF, REF + offset)
    assert state["locked"]
    assert state["count"] == 20
    assert state["worst"] == pytest.approx(abs(offset), abs=1e-18)
    assert state["drift"] == pytest.approx(0, abs=1e-18)


def test_lock_state_ignores_errors_before_span():
    feedback = REF + 10 * PS
    feedback[3] += 1e-9
    assert lock_state(REF, feedback)["locked"]


def test_lock_state_missing_edge():
    state = lock_state(REF, np.delete(REF + 10 * PS, 20))
    assert state["count"] == 19
    assert not state["locked"]


def test_lock_state_edge_off_window():
    feedback = REF + 10 * PS
    feedback[20] += 240 * PS
    state = lock_state(REF, feedback)
    assert state["count"] == 20
    assert state["worst"] == pytest.approx(250 * PS, abs=1e-18)
    assert not state["locked"]


@pytest.mark.parametrize("offset, locked", [(190 * PS, True), (-190 * PS, True),
                                            (210 * PS, False), (-210 * PS, False)])
def test_lock_state_window(offset, locked):
    state = lock_state(REF, REF + offset)
    assert state["drift"] == pytest.approx(0, abs=1e-18)
    assert state["locked"] == locked


def test_lock_state_drift():
    feedback = REF.copy()
    feedback[-20:] += np.linspace(0, 30 * PS, 20)
    state = lock_state(REF, feedback)
    assert state["drift"] == pytest.approx(30 * PS, abs=1e-18)
    assert not state["locked"]
    feedback = REF.copy()
    feedback[-20:] += np.linspace(0, 15 * PS, 20)
    assert lock_state(REF, feedback)["locked"]


@pytest.mark.parametrize("first, second", [(-180 * PS, 150 * PS), (150 * PS, -180 * PS),
                                           (-150 * PS, 180 * PS), (180 * PS, -150 * PS)])
def test_lock_state_worst_in_either_order(first, second):
    feedback = REF.copy()
    feedback[15] += first
    feedback[25] += second
    state = lock_state(REF, feedback, wander=1e-9)
    assert state["worst"] == pytest.approx(180 * PS, abs=1e-18)
    assert state["drift"] == pytest.approx(330 * PS, abs=1e-18)
    assert state["locked"]


@pytest.mark.parametrize("first, last", [(-8 * PS, 8 * PS), (8 * PS, -8 * PS)])
def test_lock_state_counts_once_when_the_error_changes_sign(first, last):
    feedback = REF.copy()
    feedback[-21:] += np.linspace(first, last, 21)
    state = lock_state(REF, feedback)
    print(f"error from {first / PS:.0f} to {last / PS:.0f} ps: {state}")
    assert state["count"] == 20
    assert state["locked"]


def test_lock_state_counts_a_doubled_edge():
    feedback = np.sort(np.append(REF + 10 * PS, REF[25] + 3e-9))
    state = lock_state(REF, feedback)
    assert state["count"] == 21
    assert not state["locked"]


def test_lock_state_needs_edges():
    with pytest.raises(MeasurementError):
        lock_state(REF[:20], REF[:20])


# Edges

def test_edges_on_sampled_sine():
    period = 10e-9
    time = np.arange(0, 100e-9, 7e-12)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * time / period)
    rises = edges(time, value, 1.35, "rise")
    falls = edges(time, value, 1.35, "fall")
    assert np.allclose(rises, period * (np.arange(10) + 1 / 12), atol=0.1 * PS)
    assert np.allclose(falls, period * (np.arange(10) + 5 / 12), atol=0.1 * PS)


def square_with_ringing(time):
    """1.8 V square wave of 2 ns period, 200 ps edges, ringing and dither."""
    phase = np.mod(time, 2e-9)
    ramp = np.clip((phase - 0.5e-9) / 200e-12, 0, 1) - np.clip((phase - 1.5e-9) / 200e-12, 0, 1)
    since = np.mod(phase - 0.7e-9, 1e-9)
    ringing = 0.3 * np.exp(-since / 100e-12) * np.sin(2 * np.pi * 10e9 * since)
    ringing *= np.where(ramp > 0.5, 1, -1)
    dither = 0.05 * np.sin(2 * np.pi * 50e9 * time)
    return 1.8 * ramp + ringing + dither


def test_edges_on_square_with_ringing():
    time = np.arange(0, 20e-9, 1e-12)
    value = square_with_ringing(time)
    naive = np.count_nonzero((value[:-1] < 0.9) & (value[1:] >= 0.9))
    rises = edges(time, value, 0.9, "rise")
    falls = edges(time, value, 0.9, "fall")
    assert naive > len(rises)
    assert len(rises) == 10 and len(falls) == 10
    assert np.allclose(rises, 0.6e-9 + 2e-9 * np.arange(10), atol=6 * PS)
    assert np.allclose(falls, 1.6e-9 + 2e-9 * np.arange(10), atol=6 * PS)


def test_edges_rise_of_inverse_is_fall():
    time = np.arange(0, 20e-9, 1e-12)
    value = square_with_ringing(time)
    assert np.array_equal(edges(time, 1.8 - value, 0.9, "rise"), edges(time, value, 0.9, "fall"))


def test_edges_count_dither_once():
    time = np.arange(0, 3e-9, 1e-12)
    value = np.interp(time, [0, 1e-9, 2e-9, 3e-9], [0, 0.9, 0.9, 1.8])
    value += 0.06 * np.sin(2 * np.pi * 20e9 * time)
    rises = edges(time, value, 0.9, "rise")
    assert len(rises) == 1
    assert 1e-9 <= rises[0] <= 2.1e-9


def test_edges_level_outside_range():
    time = np.arange(0, 20e-9, 1e-12)
    assert len(edges(time, square_with_ringing(time), 3.0)) == 0


def test_edges_reject_bad_input():
    time = np.arange(0, 1e-9, 1e-12)
    value = np.sin(time * 1e10)
    with pytest.raises(MeasurementError):
        edges(time, value, 0.0, "up")
    with pytest.raises(MeasurementError):
        edges(time, value[:-1], 0.0)
    with pytest.raises(MeasurementError):
        edges(time[::-1], value, 0.0)


# Supply power

def test_supply_power_sign_and_value():
    time = np.linspace(0, 10e-9, 11)
    assert supply_power(time, np.full(11, -1e-3), 1.8, 0, 10e-9) == pytest.approx(1.8e-3)
    assert supply_power(time, np.full(11, 1e-3), np.full(11, 1.8), 0, 10e-9) == pytest.approx(-1.8e-3)


def test_supply_power_uses_interval_only():
    time = np.linspace(0, 10e-9, 101)
    current = np.where(time < 5e-9, -1e-3, -3e-3)
    assert supply_power(time, current, 1.0, 6e-9, 10e-9) == pytest.approx(3e-3)
    assert supply_power(time, current, 1.0, 0.5e-9, 4.5e-9) == pytest.approx(1e-3)


def test_supply_power_between_samples():
    time = np.linspace(0, 10e-9, 11)
    current = -1e6 * time
    assert supply_power(time, current, 2.0, 2.5e-9, 7.5e-9) == pytest.approx(2.0 * 1e6 * 5e-9)


def test_supply_power_rejects_empty_interval():
    time = np.linspace(0, 10e-9, 11)
    current = np.full(11, -1e-3)
    for start, stop in [(5e-9, 5e-9), (6e-9, 4e-9), (5e-9, 11e-9)]:
        with pytest.raises(MeasurementError):
            supply_power(time, current, 1.8, start, stop)


# Waveform files

def test_read_waveforms_good_case():
    data = read_waveforms(CASES / "wrdata_good.txt")
    assert list(data) == ["time", "v(ref)", "v(fb)", "i(vsupply)"]
    assert np.allclose(data["time"], [0, 1e-10, 2e-10, 3e-10])
    assert np.allclose(data["v(ref)"], [0, 0.9, 1.8, 1.8])
    assert np.allclose(data["i(vsupply)"], [-1e-3, -1.5e-3, -2e-3, -1e-3])


def test_read_waveforms_round_trip(tmp_path):
    generator = np.random.default_rng(7)
    names = ["time", "v(out)", "i(vdd)"]
    table = np.column_stack([np.cumsum(generator.uniform(1e-13, 1e-11, 50)),
                             generator.normal(size=50), generator.normal(size=50)])
    path = tmp_path / "wave.txt"
    lines = [" " + "  ".join(f"{name:<15}" for name in names)]
    lines += [" " + "  ".join(f"{value: .16e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")
    data = read_waveforms(path)
    assert list(data) == names
    for column, name in enumerate(names):
        assert np.array_equal(data[name], table[:, column])


@pytest.mark.parametrize("name", [
    "wrdata_missing.txt",
    "wrdata_empty.txt",
    "wrdata_no_header.txt",
    "wrdata_wrong_columns.txt",
    "wrdata_text.txt",
    "wrdata_nan.txt",
    "wrdata_time_repeats.txt",
    "wrdata_time_backwards.txt",
    "wrdata_one_row.txt",
])
def test_read_waveforms_rejects_garbled_file(name):
    with pytest.raises(MeasurementError):
        read_waveforms(CASES / name)


# Model agreement

def loop_step(bandwidth, cycles=80, period=20e-9, step=2e-9, zeta=0.9):
    """Phase error of a second-order loop after a phase step, one value a reference cycle."""
    natural = 2 * np.pi * bandwidth / 2.0
    damped = natural * math.sqrt(1 - zeta ** 2)
    time = period * np.arange(cycles)
    envelope = np.exp(-zeta * natural * time)
    return step * envelope * (np.cos(damped * time) - zeta * natural / damped * np.sin(damped * time))


def test_step_error_known_answer():
    tran = np.array([2.0, 1.0, 0.5, 0.25]) * 1e-9
    model = np.array([2.0, 1.2, 0.5, 0.25]) * 1e-9
    assert step_error_pct(model, tran) == pytest.approx(10.0)


def test_step_error_of_equal_responses_is_zero():
    response = loop_step(2e6)
    assert step_error_pct(response, response) == 0.0


def test_step_error_scales_by_the_transistor_response():
    small = np.array([1.0, 0.5, 0.0]) * 1e-9
    large = np.array([2.0, 0.5, 0.0]) * 1e-9
    assert step_error_pct(small, large) == pytest.approx(50.0)
    assert step_error_pct(large, small) == pytest.approx(100.0)


@pytest.mark.parametrize("where", [1, 30])
def test_step_error_takes_the_worst_cycle_in_either_order(where):
    tran = loop_step(2e6)
    model = tran.copy()
    model[where] += 0.3e-9
    model[50 - where] -= 0.1e-9
    assert step_error_pct(model, tran) == pytest.approx(15.0)
    model[where] -= 0.6e-9
    model[50 - where] += 0.2e-9
    assert step_error_pct(model, tran) == pytest.approx(15.0)


def test_step_error_sees_negative_steps():
    tran = -loop_step(2e6)
    model = tran.copy()
    model[3] -= 0.5e-9
    assert step_error_pct(model, tran) == pytest.approx(25.0)


def test_step_error_fails_twice_the_bandwidth():
    tran = loop_step(2e6)
    assert step_error_pct(loop_step(4e6), tran) > 20
    assert step_error_pct(loop_step(1e6), tran) > 20
    assert step_error_pct(loop_step(2.1e6), tran) < 20


@pytest.mark.parametrize("model, tran", [
    ([1e-9, None], [1e-9, 0.5e-9]),
    ([1e-9, 0.5e-9], [1e-9, float("nan")]),
    ([1e-9, 0.5e-9], [1e-9]),
    ([], []),
    ([0.0, 0.0], [0.0, 0.0]),
    (["1e-9", "late"], [1e-9, 0.5e-9]),
    ([[1e-9, 0.5e-9]], [[1e-9, 0.5e-9]]),
    (None, [1e-9, 0.5e-9]),
])
def test_step_error_rejects_missing_or_garbled_input(model, tran):
    with pytest.raises(MeasurementError):
        step_error_pct(model, tran)
