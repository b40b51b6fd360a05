#!/usr/bin/env python3
"""soncorepll lock hold across temperature and supply"""

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from soncorepll import measure  # noqa: E402
from simulate import BenchError, Setup, load_model, log, ring_curve  # noqa: E402
from blocks import (BANDS, COLD_START_CYCLES, F_REF, N_VALUES, SETTLE_LIMIT_PCT, STAND_IN_PUMP,  # noqa: E402
                    closed_loop_modules, cold_start_codes, corner_document, corner_text, cpu_minutes, pump_currents,
                    run_parallel, taps_and_filter)

# Extremes as (temperature, supply), and their vctrl points
EXTREMES = {"cold": (-40.0, 1.89), "hot": (125.0, 1.71)}
EXTREME_VCTRL = [0.5, 0.64, 0.78, 0.92, 1.06, 1.2]
MOVES = (("cold", "hot"), ("hot", "cold"))

# The divider's restart lag is taken as 1 ns and not simulated, because the band picks and margins of this
# bench came out identical at tt, ss and ff with lags of 0, 1 and 3 ns.
RESTART_LAG_S = 1e-9

# Model bound on a delivered fraction
DELIVERED_MAX = 1.2

# Extremes whose near-lock fractions are interpolated in code between simulated codes
# At 125 C and 1.71 V the codes between the ends lay up to 1.0 (tt), 6.7 (ss) and 11.7 (ff) points off the line
# through the end codes in the runs of 23 December from 20:35 UTC, with single codes apart from their neighbours,
# so every picked code has its own pulse run there. At -40 C and 1.89 V every code lay within 0.4 point of it.
INTERPOLATED_EXTREMES = ("cold",)

# Largest departure of the middle code's fractions from the line through the ends before every code is run
LINE_TOLERANCE = 0.005


class MissingBand(BenchError):
    """A calibration asked for a band that is not simulated yet at that extreme."""

    def __init__(self, name, band):
        super().__init__(f"band {band} is not simulated at the {name} extreme")
        self.key = (name, band)


# Figure arithmetic

def lock_voltage(vctrl, freq_hz, target):
    """vctrl where a rising curve meets the target, extended along its end slopes."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq_hz = np.asarray(freq_hz, dtype=float)
    if np.any(np.diff(freq_hz) <= 0):
        raise BenchError("a ring curve does not rise strictly, so its lock voltage is not unique")
    if target < freq_hz[0]:
        return float(vctrl[0] - (freq_hz[0] - target) * (vctrl[1] - vctrl[0]) / (freq_hz[1] - freq_hz[0]))
    if target > freq_hz[-1]:
        return float(vctrl[-1] + (target - freq_hz[-1]) * (vctrl[-1] - vctrl[-2]) / (freq_hz[-1] - freq_hz[-2]))
    return float(np.interp(target, freq_hz, vctrl))


def gain_factor(calibrated, moved):
    """Icp times the ring's gain at the lock point after the move, over the same product where it was calibrated.

    Each side is a loop figure with icp_ua and gain_mhz_v.
    """
    products = []
    for where, figures in (("calibrating", calibrated), ("other", moved)):
        values = []
        for key in ("icp_ua", "gain_mhz_v"):
            value = figures.get(key) if isinstance(figures, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise BenchError(f"the {where} extreme's {key} is {value!r}, not a positive number")
            values.append(float(value))
        products.append(values[0] * values[1])
    return products[1] / products[0]


def extreme_case(cases, key, most=False):
    """The case with the least (or the most) value of key."""
    if not cases:
        raise BenchError(f"no case gives {key}")
    for case in cases:
        value = case.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"N = {case.get('n')}, {case.get('from')} to {case.get('to')}: {key} is {value!r}")
    pick = max if most else min
    return pick(cases, key=lambda case: case[key])


def near_fractions(result, code):
    """UP and DN fractions of a near-lock pulse run, checked as the model reads them."""
    if not isinstance(result, dict):
        raise BenchError(f"the pulse run at code {code} gave no fractions")
    fractions = {}
    for leg in ("up", "dn"):
        value = result.get(leg)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                or not 0 < value <= DELIVERED_MAX:
            raise BenchError(f"the pulse run at code {code} gave {leg} = {value!r}, not a fraction between 0 "
                             f"and {DELIVERED_MAX}")
        fractions[leg] = float(value)
    return fractions


# Ring curves

def extreme_statics(setup, folder, jobs):
    """Taps and filter at both extremes."""
    tasks = []
    for name, (temp, vdd) in EXTREMES.items():
        (folder / name).mkdir(parents=True, exist_ok=True)
        tasks.append((taps_and_filter, (setup, folder / name, temp, vdd)))
    statics = {}
    for name, (taps, filter_values) in zip(EXTREMES, run_parallel(jobs, tasks)):
        statics[name] = {"taps": taps, "filter": filter_values}
        log(f"{name}: taps {taps['vlow']:.4f}, {taps['vmid']:.4f}, {taps['vhigh']:.4f} V")
    return statics


def simulate_bands(setup, folder, jobs, wanted, curves):
    """Simulate the wanted (extreme, band) pairs into curves, keyed by extreme and band."""
    tasks = [(ring_curve, (setup, band, *EXTREMES[name], folder / name, EXTREME_VCTRL)) for name, band in wanted]
    for (name, band), result in zip(wanted, run_parallel(jobs, tasks)):
        if result["drift_pct"] > SETTLE_LIMIT_PCT:
            raise BenchError(f"band {band} at the {name} extreme was still moving by {result['drift_pct']:.2f} % "
                             f"at its end")
        curves[name][band] = result
        log(f"{name}, band {band}: " + ", ".join(f"{v:.2f} V {f / 1e6:.1f}" for v, f in
                                                zip(result["vctrl"], result["freq_hz"])) + " MHz")


def extreme_corner(model, setup, name, statics, curves, pump=None):
    """A model corner at one extreme holding the simulated bands only.

    A band that is not simulated raises MissingBand when a calibration or the logic asks for it.
    """
    temp, vdd = EXTREMES[name]

    class Simulated(dict):
        def __contains__(self, band):
            if not dict.__contains__(self, band):
                raise MissingBand(name, band)
            return True

    bands = {band: (entry["vctrl"], entry["freq_hz"]) for band, entry in curves[name].items()}
    corner = model.Corner(f"{setup.corner}_{name}", vdd, statics[name]["taps"], bands,
                          dict(pump or STAND_IN_PUMP), statics[name]["filter"], RESTART_LAG_S,
                          process=setup.process, temp=temp)
    corner.curves = Simulated(corner.curves)
    return corner


def visited_bands(model, corner, name):
    """Bands not simulated yet that a calibration at this extreme asks for, by the curve counts or by the logic.

    The logic asks for more bands than the counts do, because its search sets the next bit a few cycles before it
    clears a rejected one, and it runs in band 0 until the search starts.
    """
    closed_loop, logic = closed_loop_modules()
    missing = set()
    for n in N_VALUES:
        try:
            model.calibrate(model.curve_count(corner, n), n)
        except MissingBand as error:
            missing.add(error.key)
        try:
            closed_loop.calibrated(logic.Logic(), model.Loop(corner, n=n), n, COLD_START_CYCLES)
        except MissingBand as error:
            missing.add(error.key)
        except logic.LogicError as error:
            raise BenchError(f"hold: N = {n} at the {name} extreme: {error}") from error
    return missing


def extreme_curves(setup, model, statics, folder, jobs):
    """Every band that a calibration at either extreme asks for, and every band picked there, at both extremes.

    The bands are simulated in passes, each of the bands that the last pass showed to be asked for.
    """
    curves = {name: {} for name in EXTREMES}

    # Start with the band that the logic holds at reset and the first band of the search
    wanted = sorted((name, band) for name in EXTREMES for band in (0, 4))
    while wanted:
        simulate_bands(setup, folder, jobs, wanted, curves)
        missing = set()
        for name in EXTREMES:
            missing |= visited_bands(model, extreme_corner(model, setup, name, statics, curves), name)
        if not missing:
            picks = extreme_picks(model, {name: extreme_corner(model, setup, name, statics, curves)
                                          for name in EXTREMES})
            missing = {(other, band) for first, other in MOVES for band, _ in picked_codes(picks[first])}
            missing -= {(name, band) for name in EXTREMES for band in curves[name]}
        wanted = sorted(missing)
    skipped = [f"band {band} {name}" for name in EXTREMES for band in BANDS if band not in curves[name]]
    log("left out as no calibration asks for them: " + (", ".join(skipped) if skipped else "none"))
    return curves


# Picks and margins

def extreme_picks(model, corners):
    """Band and trim of every N at each extreme, from the curve counts and from the logic's own cold start."""
    picks = {}
    for name, corner in corners.items():
        curves = {}
        for n in N_VALUES:
            calibration = model.calibrate(model.curve_count(corner, n), n)
            if calibration.fail is not None:
                raise BenchError(f"hold: N = {n} fails to calibrate at the {name} extreme ({calibration.fail})")
            curves[n] = (calibration.band, calibration.trim)
        try:
            logic = cold_start_codes(model, corner)
        except BenchError as error:
            raise BenchError(f"hold: at the {name} extreme, {error}") from error
        picks[name] = {"curves": curves, "logic": logic}
    return picks


def picked_codes(picks):
    """Every (band, trim) that the curves or the logic pick at one extreme."""
    return sorted(set(picks["curves"].values()) | set(picks["logic"].values()))


def hold_cases(picks):
    """Each N in each direction with the curves' pick and, where it differs, the logic's."""
    cases = []
    for first, second in MOVES:
        for n in N_VALUES:
            chosen = [("curves",) + picks[first]["curves"][n]]
            if picks[first]["logic"][n] != picks[first]["curves"][n]:
                chosen.append(("logic",) + picks[first]["logic"][n])
            for source, band, trim in chosen:
                cases.append({"n": n, "from": first, "to": second, "band": band, "trim": trim, "source": source})
    return cases


def hold_margins(curves, statics, cases):
    """Least distance of the lock vctrl from the window ends after the move, into each case."""
    for case in cases:
        entry = curves[case["to"]][case["band"]]
        taps = statics[case["to"]]["taps"]
        case["vlock"] = lock_voltage(entry["vctrl"], entry["freq_hz"], case["n"] * F_REF)
        case["margin_v"] = min(case["vlock"] - taps["vlow"], taps["vhigh"] - case["vlock"])
    return cases


# Pump at the extremes

def interpolated_fractions(simulated, codes):
    """Near-lock fractions at every code, linear in code between the nearest simulated codes, per sign.

    simulated maps a code to its up and dn fractions. A code outside the simulated span fails.
    """
    if not simulated:
        raise BenchError("no pulse run gave near-lock fractions to interpolate")
    known = sorted(simulated)
    fractions = {}
    for code in sorted(codes):
        if code in simulated:
            fractions[code] = {leg: float(simulated[code][leg]) for leg in ("up", "dn")}
            continue
        if not known[0] < code < known[-1]:
            raise BenchError(f"code {code} lies outside the simulated codes {known[0]} to {known[-1]}, so its "
                             f"near-lock fractions cannot be interpolated")
        above = next(index for index, value in enumerate(known) if value > code)
        low, high = known[above - 1], known[above]
        weight = (code - low) / (high - low)
        fractions[code] = {leg: (1 - weight) * simulated[low][leg] + weight * simulated[high][leg]
                           for leg in ("up", "dn")}
    return fractions


def line_codes(codes):
    """The least and the most code, and the code nearest the middle of them that checks the line."""
    codes = sorted(set(codes))
    if not codes:
        raise BenchError("no picked code to run the pump at")
    middle = min(codes, key=lambda code: (abs(2 * code - codes[0] - codes[-1]), code))
    return sorted({codes[0], middle, codes[-1]})


def line_departure(simulated, codes):
    """Largest distance of the middle code's fractions from the line through the end codes."""
    if len(codes) < 3:
        return 0.0
    least, *middle, most = sorted(codes)
    line = interpolated_fractions({least: simulated[least], most: simulated[most]}, middle)
    return max(abs(simulated[code][leg] - line[code][leg]) for code in middle for leg in ("up", "dn"))


def pulse_pass(setup, folder, jobs, statics, pumps, wanted):
    """Pulse runs of the normal pump at the wanted (extreme, code) pairs, as checked fractions keyed by extreme and
    code. The moved loop is judged in tracking, so the boosted pump is not run."""
    import pump_pulses
    tasks = []
    for name, code in wanted:
        temp, vdd = EXTREMES[name]
        row = pumps[name]["trim"].index(code)
        static = {"vctrl": pumps[name]["vctrl"],
                  **{key: [pumps[name][key][row]] for key in ("up_a", "dn_a", "boost_up_a", "boost_dn_a")}}
        tasks.append((pump_pulses.measure_delivered, (setup.header(temp, vdd), [str(path) for path in setup.includes],
                                                      vdd, code, static, statics[name]["taps"]["vmid"],
                                                      folder / name / f"near_code{code}", False)))
    simulated = {}
    for (name, code), result in zip(wanted, run_parallel(jobs, tasks)):
        simulated.setdefault(name, {})[code] = near_fractions(result, code)
    return simulated


def extreme_pumps(setup, folder, jobs, statics, codes):
    """Static currents at each extreme's codes, and near-lock fractions from pulse runs of the normal pump.

    Where the extreme allows it, the pulse runs take the least, the middle and the most code, and the codes between
    get fractions interpolated linearly in code. When the middle code lies off the line through the ends, every
    code is run.
    """
    # Sweep every code of an extreme in one static run
    tables = run_parallel(jobs, [(pump_currents, (setup, folder / name, codes[name], temp, vdd))
                                 for name, (temp, vdd) in EXTREMES.items()])
    pumps = dict(zip(EXTREMES, tables))

    # Run the end and middle codes, or every code
    first = {name: line_codes(codes[name]) if name in INTERPOLATED_EXTREMES else sorted(codes[name])
             for name in EXTREMES}
    simulated = pulse_pass(setup, folder, jobs, statics, pumps,
                           [(name, code) for name in EXTREMES for code in first[name]])

    # Run the rest where the middle code is off the line
    rest = []
    for name in INTERPOLATED_EXTREMES:
        departure = line_departure(simulated[name], first[name])
        log(f"{name}: middle code off the line through the end codes by {100 * departure:.2f} points")
        if departure > LINE_TOLERANCE:
            rest += [(name, code) for code in codes[name] if code not in simulated[name]]
    for name, fractions in pulse_pass(setup, folder, jobs, statics, pumps, rest).items():
        simulated[name].update(fractions)

    # Interpolate the fractions of the codes between simulated ones
    for name in EXTREMES:
        delivered = interpolated_fractions(simulated[name], codes[name])
        pumps[name]["delivered"] = delivered
        interpolated = [code for code in codes[name] if code not in simulated[name]]
        log(f"{name}: near-lock pulses simulated at codes {', '.join(map(str, sorted(simulated[name])))}, "
            f"interpolated at {', '.join(map(str, interpolated)) or 'none'}")
        for code in codes[name]:
            log(f"{name}, trim {code}: delivers up {100 * delivered[code]['up']:.1f} %, "
                f"dn {100 * delivered[code]['dn']:.1f} %" + (" (interpolated)" if code in interpolated else ""))
    return pumps


def moved_loops(model, corners, cases):
    """Loop figures of each case where it was calibrated and at the other extreme, and their gain factor."""
    for case in cases:
        calibration = model.Calibration(band=case["band"], trim=case["trim"], n=case["n"])
        figures = {}
        for name in (case["from"], case["to"]):
            try:
                figures[name] = model.loop_figures(corners[name], case["n"], calibration)
            except (model.ModelError, model.CornerError) as error:
                raise BenchError(f"N = {case['n']}, band {case['band']}, trim {case['trim']} at the {name} "
                                 f"extreme: {error}") from error
        case["calibrated"], case["moved"] = figures[case["from"]], figures[case["to"]]
        case["bw_mhz"] = case["moved"]["bw_mhz"]
        case["pm_deg"] = case["moved"]["pm_deg"]
        case["gain_factor"] = gain_factor(case["calibrated"], case["moved"])
    return cases


def main(argv=None):
    parser = argparse.ArgumentParser(description="soncorepll lock hold from one extreme to the other")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    args = parser.parse_args(argv)

    folder = Path(args.dir or ROOT / f"build/hold/{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = " ".join(["python3 benches/hold.py"] + (argv if argv is not None else sys.argv[1:]))
    started = time.time()

    try:
        setup = Setup(args.corner, folder)
        log(f"corner {setup.corner} ({setup.process}), extremes "
            + ", ".join(f"{name} {temp:g} C {vdd:g} V" for name, (temp, vdd) in EXTREMES.items())
            + f", run folder {folder}")

        # Simulate the bands that a calibration at either extreme asks for
        model = load_model()
        statics = extreme_statics(setup, folder, args.jobs)
        curves = extreme_curves(setup, model, statics, folder, args.jobs)

        # Calibrate at each extreme, then hold lock at the other
        corners = {name: extreme_corner(model, setup, name, statics, curves) for name in EXTREMES}
        picks = extreme_picks(model, corners)
        cases = hold_margins(curves, statics, hold_cases(picks))
        for case in cases:
            log(f"hold N = {case['n']}, {case['from']} to {case['to']} ({case['source']}): band {case['band']}, "
                f"trim {case['trim']}, lock at {case['vlock']:.4f} V, margin {case['margin_v'] * 1e3:.1f} mV")
        worst = extreme_case(cases, "margin_v")
        print(f"hold_margin_mv = {worst['margin_v'] * 1e3:.1f}")
        print(f"hold_worst_n = {worst['n']}")
        for first, second in MOVES:
            margin = extreme_case([case for case in cases if case["from"] == first], "margin_v")["margin_v"]
            print(f"hold_{first}_to_{second}_mv = {margin * 1e3:.1f}")

        # Simulate the pump at the picked codes at both extremes
        codes = {name: sorted({trim for first in EXTREMES for _, trim in picked_codes(picks[first])})
                 for name in EXTREMES}
        before_pump = cpu_minutes()
        pumps = extreme_pumps(setup, folder, args.jobs, statics, codes)
        log(f"pump runs took {cpu_minutes() - before_pump:.2f} CPU minutes")
        corners = {name: extreme_corner(model, setup, name, statics, curves, pumps[name]) for name in EXTREMES}

        # Write the extremes' figures
        for name, corner in corners.items():
            document = corner_document(setup, command, statics[name]["taps"],
                                       [curves[name][band] for band in sorted(curves[name])],
                                       pumps[name], statics[name]["filter"], RESTART_LAG_S)
            document = dict(document, corner=corner.name, vdd=corner.vdd, temp=corner.temp)
            (folder / f"corner_{name}.json").write_text(corner_text(document))

        # Print the loop at the other extreme for every case
        for case in moved_loops(model, corners, cases):
            moved = case["moved"]
            print(f"bw_mhz = {case['bw_mhz']:.4f}")
            print(f"pm_deg = {case['pm_deg']:.3f}")
            print(f"gain_factor = {case['gain_factor']:.4f}")
            log(f"loop N = {case['n']}, {case['from']} to {case['to']} ({case['source']}): band {case['band']}, "
                f"trim {case['trim']}, lock at {moved['vlock']:.4f} V, Icp {moved['icp_ua']:.2f} uA, ring "
                f"{moved['gain_mhz_v']:.0f} MHz/V, bw {case['bw_mhz']:.3f} MHz, pm {case['pm_deg']:.2f} deg, "
                f"gain factor {case['gain_factor']:.3f} (calibrated: Icp {case['calibrated']['icp_ua']:.2f} uA, "
                f"ring {case['calibrated']['gain_mhz_v']:.0f} MHz/V, bw {case['calibrated']['bw_mhz']:.3f} MHz)")
        least = extreme_case(cases, "gain_factor")
        most = extreme_case(cases, "gain_factor", most=True)
        print(f"gain_factor_least = {least['gain_factor']:.4f}")
        print(f"gain_factor_most = {most['gain_factor']:.4f}")
        for key in ("bw_mhz", "pm_deg"):
            low, high = extreme_case(cases, key), extreme_case(cases, key, most=True)
            log(f"{key} from {low[key]:.3f} (N = {low['n']}, {low['from']} to {low['to']}) to {high[key]:.3f} "
                f"(N = {high['n']}, {high['from']} to {high['to']})")

    except (BenchError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"hold: FAILED: {error}", flush=True)
        return 1
    finally:
        log(f"{cpu_minutes():.2f} CPU minutes in ngspice, {(time.time() - started) / 60:.2f} minutes elapsed")

    print(f"bench_cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
