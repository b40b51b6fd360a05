#!/usr/bin/env python3
"""Lock transient plot"""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from soncorepll import measure  # noqa: E402


SIGNALS = ("time", "v(xcore.ref_pfd)", "v(div_clk)", "v(xcore.vctrl)")


def read_run(path):
    """The settling run's waveforms, with every signal that the plot needs."""
    try:
        waves = measure.read_waveforms(path)
    except measure.MeasurementError as error:
        raise SystemExit(f"lock_transient: {error}") from error
    missing = [name for name in SIGNALS if name not in waves]
    if missing:
        raise SystemExit(f"lock_transient: {path} has no {', '.join(missing)}")
    return waves


def phase_errors(waves, vdd, start=120e-9, reach=10e-9):
    """Times (us) and phase errors (ps, divided edge minus reference edge) of the reference edges after start
    that have a divided edge within reach."""
    ref = measure.edges(waves["time"], waves["v(xcore.ref_pfd)"], vdd / 2)
    fb = measure.edges(waves["time"], waves["v(div_clk)"], vdd / 2)
    errors, times = [], []
    if fb.size == 0:
        return times, errors
    for edge in ref[ref > start]:
        nearest = fb[np.abs(fb - edge).argmin()]
        if abs(nearest - edge) < reach:
            errors.append((nearest - edge) * 1e12)
            times.append(edge * 1e6)
    return times, errors


def main(argv=None):
    parser = argparse.ArgumentParser(description="vctrl and phase error of one loop run")
    parser.add_argument("waveform", help="settling.txt written by benches/loop.py")
    parser.add_argument("output")
    parser.add_argument("--title", required=True, help="the run that made the waveform")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args(argv)

    # Read the run and pair the edges after the loop closes
    print(f"reading {args.waveform}", flush=True)
    waves = read_run(args.waveform)
    time_ = waves["time"]
    times, errors = phase_errors(waves, args.vdd)
    if not errors:
        raise SystemExit(f"lock_transient: {args.waveform} has no divided edge near a reference edge")

    # Draw vctrl and phase error
    step = max(1, time_.size // 20000)
    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    upper.plot(time_[::step] * 1e6, waves["v(xcore.vctrl)"][::step], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.grid(True, linewidth=0.3)
    lower.plot(times, errors, ".", markersize=2)
    lower.set_ylabel("phase error (ps)")
    lower.set_xlabel("time (us)")
    lower.set_yscale("symlog", linthresh=100)
    lower.grid(True, linewidth=0.3)
    upper.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}", flush=True)


if __name__ == "__main__":
    main()
