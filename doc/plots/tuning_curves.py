#!/usr/bin/env python3
"""Ring tuning curves plot"""

import argparse
import csv
from collections import defaultdict

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="frequency against vctrl for every band")
    parser.add_argument("table", help="tuning_CORNER.csv written by benches/blocks/ring_sweep.py")
    parser.add_argument("output")
    parser.add_argument("--title", required=True, help="the run that made the table")
    args = parser.parse_args()

    # Read the sweep
    print(f"reading {args.table}", flush=True)
    curves = defaultdict(list)
    with open(args.table) as handle:
        for row in csv.DictReader(handle):
            curves[int(row["band"])].append((float(row["vctrl"]), float(row["freq_mhz"])))
    if not curves:
        raise SystemExit(f"{args.table} holds no rows")

    # Draw one curve a band
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for band in sorted(curves):
        points = sorted(curves[band])
        axes.plot([point[0] for point in points], [point[1] for point in points], marker=".", label=f"band {band}")
    axes.axvspan(0.6, 1.1, color="0.92")
    axes.axhspan(600, 1000, color="0.85", alpha=0.5)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(args.title, fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}", flush=True)


if __name__ == "__main__":
    main()
