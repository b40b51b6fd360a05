"""Spur, TIE and phase-error measurements."""

import math
from pathlib import Path

import numpy as np


class MeasurementError(Exception):
    """A figure that cannot be measured from the given data."""


# Input checks

def _vector(name, values):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1:
        raise MeasurementError(f"{name} is not one-dimensional")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds a non-finite value")
    return array


def _increasing(name, values, least=1):
    array = _vector(name, values)
    if array.size < least:
        raise MeasurementError(f"{name} holds {array.size} values, {least} needed")
    if np.any(np.diff(array) <= 0):
        raise MeasurementError(f"{name} does not increase strictly")
    return array


def _positive(name, value):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"{name} must be positive, got {value}")
    return value


# Waveform files

def read_waveforms(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")

    # Check the header
    names = lines[0]
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise MeasurementError(f"{path} has no header line of vector names")
    if len(set(names)) != len(names):
        raise MeasurementError(f"{path} repeats a vector name")

    # Parse the rows
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasurementError(
                f"{path} line {number}: {len(fields)} columns, {len(names)} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError as error:
            raise MeasurementError(f"{path} line {number}: {error}") from error
        if not all(math.isfinite(value) for value in row):
            raise MeasurementError(f"{path} line {number}: non-finite value")
        rows.append(row)
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds {len(rows)} data rows, 2 needed")

    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: {names[0]} does not increase strictly")
    return {name: data[:, column] for column, name in enumerate(names)}


# Edges

def edges(time, value, level, direction="rise"):
    """Crossing times of level, with a hysteresis of 5 % of the signal's range."""
    if direction not in ("rise", "fall"):
        raise MeasurementError(f"direction must be 'rise' or 'fall', got {direction!r}")
    time = _increasing("time", time, least=2)
    value = _vector("value", value)
    if value.size != time.size:
        raise MeasurementError(f"time has {time.size} values, value has {value.size}")
    level = float(level)

    # Flip a fall into a rise
    if direction == "fall":
        value, level = -value, -level
    hysteresis = 0.05 * np.ptp(value)
    if hysteresis == 0:
        return np.empty(0)

    # Track the last threshold passed
    high = value >= level + hysteresis
    low = value <= level - hysteresis
    marks = np.where(high, 1, np.where(low, 0, -1))
    last = np.maximum.accumulate(np.where(marks >= 0, np.arange(value.size), -1))
    state = np.where(last >= 0, marks[last], -1)
    arrivals = np.flatnonzero((state[1:] == 1) & (state[:-1] == 0)) + 1

    # Take the last crossing of level before each arrival
    crossings = np.flatnonzero((value[:-1] < level) & (value[1:] >= level))
    before = crossings[np.searchsorted(crossings, arrivals) - 1]
    fraction = (level - value[before]) / (value[before + 1] - value[before])
    return time[before] + fraction * (time[before + 1] - time[before])


# Phase error

def _pairs(ref_edges, fb_edges):
    """Indices of paired reference edges and their phase errors."""
    ref = _increasing("ref_edges", ref_edges, least=2)
    fb = _increasing("fb_edges", fb_edges)
    half = 0.5 * np.median(np.diff(ref))

    # Pair each reference edge with its nearest free feedback edge
    indices, errors, used = [], [], set()
    for index, edge in enumerate(ref):
        after = int(np.searchsorted(fb, edge))
        near = [k for k in (after - 1, after) if 0 <= k < fb.size and k not in used]
        if not near:
            continue
        nearest = min(near, key=lambda k: abs(fb[k] - edge))
        if abs(fb[nearest] - edge) < half:
            used.add(nearest)
            indices.append(index)
            errors.append(fb[nearest] - edge)
    if not errors:
        raise MeasurementError("no feedback edge lies within half a period of a reference edge")
    return np.array(indices), np.array(errors)


def paired_errors(ref_edges, fb_edges):
    """Index of each paired reference edge and its phase error (feedback minus reference)."""
    return _pairs(ref_edges, fb_edges)


def phase_errors(ref_edges, fb_edges):
    """Feedback minus reference time of each paired edge (positive: feedback lags)."""
    return _pairs(ref_edges, fb_edges)[1]


def static_phase_error(ref_edges, fb_edges, cycles):
    """Mean of the last cycles phase errors in seconds."""
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"cycles must be a positive integer, got {cycles}")
    errors = phase_errors(ref_edges, fb_edges)
    if errors.size < cycles:
        raise MeasurementError(f"{errors.size} phase errors, {cycles} needed")
    return float(np.mean(errors[-int(cycles):]))


def lock_state(ref_edges, fb_edges, cycles=20, window=200e-12, wander=20e-12):
    """Lock figures over the last cycles reference periods, each centred on its reference edge."""
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"cycles must be a positive integer, got {cycles}")
    cycles = int(cycles)
    ref = _increasing("ref_edges", ref_edges)
    fb = _increasing("fb_edges", fb_edges)
    if ref.size < cycles + 1:
        raise MeasurementError(f"{ref.size} reference edges, {cycles + 1} needed")

    # Bound each judged reference edge by the midpoints to its neighbours
    # Count over whole periods centred on the edges, because a span that starts and ends on reference edges
    # counts 19 or 21 edges when the error changes sign inside it.
    span = ref[-cycles - 1:]
    bounds = np.append((span[:-1] + span[1:]) / 2, span[-1] + np.median(np.diff(span)) / 2)
    counts = np.diff(np.searchsorted(fb, bounds))
    count = int(counts.sum())

    # Take the nearest feedback edge in each period
    errors = []
    for index, edge in enumerate(span[1:]):
        inside = fb[(fb >= bounds[index]) & (fb < bounds[index + 1])]
        if inside.size:
            errors.append(inside[np.argmin(np.abs(inside - edge))] - edge)
    if not errors:
        raise MeasurementError(f"no feedback edge lies in the last {cycles} reference periods")
    errors = np.array(errors)
    worst = float(np.max(np.abs(errors)))
    drift = float(np.ptp(errors))
    locked = count == cycles and bool(np.all(counts == 1)) and worst < window and drift < wander
    return {"locked": bool(locked), "count": count, "worst": worst, "drift": drift}


# Time-interval error

def tie(edges, period):
    """Error of each edge against an ideal clock with a least-squares phase."""
    times = _increasing("edges", edges, least=2)
    period = _positive("period", period)
    error = (times - times[0]) - period * np.arange(times.size)
    return error - np.mean(error)


def tie_peak_to_peak(edges, period):
    return float(np.ptp(tie(edges, period)))


# Spur

def spur_dbc(edges, period, offset):
    """Phase-modulation sideband level at +-offset around the carrier, in dBc."""
    times = _increasing("edges", edges, least=2)
    period = _positive("period", period)
    offset = _positive("offset", offset)
    if offset >= 0.5 / period:
        raise MeasurementError(f"offset {offset} Hz is not below half the carrier frequency")

    # Trim to whole offset periods
    # An edge within half a carrier period of the end repeats the first edge's phase, so it goes too.
    whole = math.floor((times[-1] - times[0]) * offset)
    if whole < 2:
        raise MeasurementError(f"record spans {whole} offset periods, 2 needed")
    keep = times < times[0] + whole / offset - 0.5 * period
    phase = 2 * np.pi * tie(times[keep], period) / period
    since = times[keep] - times[0]

    # Remove the linear trend
    # Fit the trend together with the offset tone; a line fitted alone takes part of a sine-phased tone with it.
    angle = 2 * np.pi * offset * since
    basis = np.column_stack([np.ones_like(since), since, np.cos(angle), np.sin(angle)])
    coefficients = np.linalg.lstsq(basis, phase, rcond=None)[0]
    phase = phase - basis[:, :2] @ coefficients[:2]

    # Take one DFT bin at the offset
    beta = 2 * abs(np.mean(phase * np.exp(-1j * angle)))

    # Floor at -300 dBc, since an exact clock gives zero
    if beta < 2e-15:
        return -300.0
    return 20 * math.log10(beta / 2)


# Power

def supply_power(time, current, voltage, start, stop):
    """Mean of -current * voltage over [start, stop], trapezoidal."""
    time = _increasing("time", time, least=2)
    current = _vector("current", current)
    voltage = np.asarray(voltage, dtype=float)
    if voltage.ndim == 0:
        voltage = np.full(time.size, voltage)
    voltage = _vector("voltage", voltage)
    if current.size != time.size or voltage.size != time.size:
        raise MeasurementError(
            f"time has {time.size} values, current {current.size}, voltage {voltage.size}")
    start, stop = float(start), float(stop)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(
            f"interval [{start}, {stop}] is empty or outside the record [{time[0]}, {time[-1]}]")

    # Integrate the power over the interval
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    power = np.interp(grid, time, -current * voltage)
    energy = np.sum(np.diff(grid) * (power[1:] + power[:-1]) / 2)
    return float(energy / (stop - start))


# Model agreement

def step_error_pct(model_errors, tran_errors):
    """Largest model-minus-transistor phase error over the largest transistor error, in percent."""
    try:
        model = _vector("model_errors", model_errors)
        tran = _vector("tran_errors", tran_errors)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"phase errors are not numbers: {error}") from error
    if tran.size == 0:
        raise MeasurementError("tran_errors is empty")
    if model.size != tran.size:
        raise MeasurementError(f"model_errors has {model.size} cycles, tran_errors {tran.size}")
    scale = float(np.max(np.abs(tran)))
    if scale == 0:
        raise MeasurementError("tran_errors are all zero, so no step is seen")
    return float(100 * np.max(np.abs(model - tran)) / scale)
