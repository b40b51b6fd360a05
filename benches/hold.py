#!/usr/bin/env python3
"""soncorepll lock hold across temperature and supply"""

import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from soncorepll import measure  # noqa: E402
from simulate import BenchError, Setup, load_model, log, ring_curve  # noqa: E402
from blocks import (BANDS, F_REF, N_VALUES, SETTLE_LIMIT_PCT, STAND_IN_PUMP, cold_start_codes,  # noqa: E402
                    corner_document, corner_text, cpu_minutes, nearest_band, restart_lag, run_parallel,
                    taps_and_filter)

# Extremes as (temperature, supply), and their vctrl points
EXTREMES = {"cold": (-40.0, 1.89), "hot": (125.0, 1.71)}
EXTREME_VCTRL = [0.5, 0.64, 0.78, 0.92, 1.06, 1.2]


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


def extreme_curves(setup, folder, jobs):
    """Every band at both extremes, and the taps and filter there."""
    tasks, keys = [], []
    for name, (temp, vdd) in EXTREMES.items():
        (folder / name).mkdir(parents=True, exist_ok=True)
        for band in BANDS:
            tasks.append((ring_curve, (setup, band, temp, vdd, folder / name, EXTREME_VCTRL)))
            keys.append((name, band))
        tasks.append((taps_and_filter, (setup, folder / name, temp, vdd)))
        keys.append((name, "static"))
    curves = {name: {"bands": []} for name in EXTREMES}
    for (name, key), result in zip(keys, run_parallel(jobs, tasks)):
        if key == "static":
            curves[name]["taps"], curves[name]["filter"] = result
            continue
        curves[name]["bands"].append(result)
        log(f"{name}, band {key}: " + ", ".join(f"{v:.2f} V {f / 1e6:.1f}" for v, f in
                                               zip(result["vctrl"], result["freq_hz"])) + " MHz")
    drift = max(entry["drift_pct"] for name in EXTREMES for entry in curves[name]["bands"])
    if drift > SETTLE_LIMIT_PCT:
        raise BenchError(f"a ring run at an extreme was still moving by {drift:.2f} % at its end")
    return curves


def extreme_documents(setup, command, curves, folder, jobs):
    """Corner documents at both extremes, with the divider's restart lag measured there."""
    tasks = []
    for name, (temp, vdd) in EXTREMES.items():
        band, vctrl = nearest_band(curves[name]["bands"], curves[name]["taps"], 20 * F_REF)
        tasks.append((restart_lag, (setup, band, vctrl, folder / name, temp, vdd)))
    documents = {}
    for (name, (temp, vdd)), lag in zip(EXTREMES.items(), run_parallel(jobs, tasks)):
        log(f"{name}: divider restart lag {lag * 1e9:.3f} ns")
        entry = curves[name]
        document = corner_document(setup, command, entry["taps"], entry["bands"], STAND_IN_PUMP, entry["filter"],
                                   lag)
        documents[name] = dict(document, corner=f"{setup.corner}_{name}", vdd=vdd, temp=temp)
        (folder / f"corner_{name}.json").write_text(corner_text(documents[name]))
    return documents


def extreme_picks(model, documents):
    """Band and trim of every N at each extreme, from the curve counts and from the logic's own cold start."""
    picks = {}
    for name, document in documents.items():
        corner = model.Corner.from_dict(document)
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


def hold_margins(documents, picks):
    """Least distance of the lock vctrl from the window ends after moving from one extreme to the other.

    Each N is taken with the band that the curve counts pick and, where it differs, the band that the logic's
    cold start sets there.
    """
    results = []
    for first, second in (("cold", "hot"), ("hot", "cold")):
        end = documents[second]
        for n in N_VALUES:
            chosen = [("curves",) + picks[first]["curves"][n]]
            if picks[first]["logic"][n] != picks[first]["curves"][n]:
                chosen.append(("logic",) + picks[first]["logic"][n])
            for source, band, trim in chosen:
                entry = end["bands"][band]
                vlock = lock_voltage(entry["vctrl"], entry["freq_hz"], n * F_REF)
                margin = min(vlock - end["taps"]["vlow"], end["taps"]["vhigh"] - vlock)
                results.append({"n": n, "from": first, "to": second, "band": band, "trim": trim,
                                "source": source, "vlock": vlock, "margin_v": margin})
    return results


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

        # Simulate every band at both extremes
        curves = extreme_curves(setup, folder, args.jobs)
        documents = extreme_documents(setup, command, curves, folder, args.jobs)

        # Calibrate at each extreme, then hold lock at the other
        model = load_model()
        picks = extreme_picks(model, documents)
        holds = hold_margins(documents, picks)
        for item in holds:
            log(f"hold N = {item['n']}, {item['from']} to {item['to']} ({item['source']}): band {item['band']}, "
                f"trim {item['trim']}, lock at {item['vlock']:.4f} V, margin {item['margin_v'] * 1e3:.1f} mV")

        # Print the figures
        worst = min(holds, key=lambda item: item["margin_v"])
        print(f"hold_margin_mv = {worst['margin_v'] * 1e3:.1f}")
        print(f"hold_worst_n = {worst['n']}")
        for first, second in (("cold", "hot"), ("hot", "cold")):
            margin = min(item["margin_v"] for item in holds if item["from"] == first)
            print(f"hold_{first}_to_{second}_mv = {margin * 1e3:.1f}")

    except (BenchError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"hold: FAILED: {error}", flush=True)
        return 1
    finally:
        log(f"{cpu_minutes():.2f} CPU minutes in ngspice, {(time.time() - started) / 60:.2f} minutes elapsed")

    print(f"bench_cpu_min = {cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
