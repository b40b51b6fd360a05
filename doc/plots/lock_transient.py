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


def main():
    parser = argparse.ArgumentParser(description="vctrl and phase error of one loop run")
    parser.add_argument("waveform", help="settling.txt written by benches/loop.py")
    parser.add_argument("output")
    parser.add_argument("--title", required=True, help="the run that made the waveform")
    parser.add_argument("--vdd", type=float, default=1.8)
    args = parser.parse_args()

    # Read the run
    print(f"reading {args.waveform}", flush=True)
    waves = measure.read_waveforms(args.waveform)
    time_ = waves["time"]
    ref = measure.edges(time_, waves["v(xcore.ref_pfd)"], args.vdd / 2)
    fb = measure.edges(time_, waves["v(div_clk)"], args.vdd / 2)

    # Pair the edges after the loop closes
    ref = ref[ref > 120e-9]
    errors, times = [], []
    for edge in ref:
        nearest = fb[np.abs(fb - edge).argmin()]
        if abs(nearest - edge) < 10e-9:
            errors.append((nearest - edge) * 1e12)
            times.append(edge * 1e6)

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
