#!/usr/bin/env python3
"""Ring tuning curves plot"""

import argparse
import json
import math
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read_bands(path):
    """Curves of every band in MHz against vctrl, the vctrl window and the command that wrote the file."""
    try:
        with open(path) as handle:
            document = json.load(handle)
    except (OSError, ValueError) as error:
        raise SystemExit(f"tuning_curves: cannot read {path}: {error}") from error

    # Check each band's points
    curves = {}
    try:
        for entry in document["bands"]:
            band, levels, rates = int(entry["band"]), entry["vctrl"], entry["freq_hz"]
            points = [(float(level), float(rate) / 1e6) for level, rate in zip(levels, rates, strict=True)]
            if len(points) < 2 or not all(math.isfinite(value) for point in points for value in point):
                raise ValueError(f"band {band} has {len(points)} points or a value that is not finite")
            if band in curves:
                raise ValueError(f"band {band} appears twice")
            curves[band] = sorted(points)
        window = (float(document["taps"]["vlow"]), float(document["taps"]["vhigh"]))
        command = str(document["generated_by"])
    except (KeyError, TypeError, ValueError) as error:
        raise SystemExit(f"tuning_curves: {path} is not a corner file: {error}") from error
    if not curves:
        raise SystemExit(f"tuning_curves: {path} holds no bands")
    return curves, window, command


def main(argv=None):
    parser = argparse.ArgumentParser(description="frequency against vctrl for every band of a corner file")
    parser.add_argument("corner", help="corner JSON written by benches/blocks.py")
    parser.add_argument("output")
    parser.add_argument("--title", help="title, by default the file and the command that wrote it")
    args = parser.parse_args(argv)

    # Read the bands
    print(f"reading {args.corner}", flush=True)
    curves, window, command = read_bands(args.corner)
    title = args.title or f"{args.corner}: ring runs with the bias cell, vlow to vhigh shaded\nfrom {command}"

    # Draw one curve a band, with the vctrl window and the output range shaded
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for band in sorted(curves):
        points = curves[band]
        axes.plot([point[0] for point in points], [point[1] for point in points], marker=".", label=f"band {band}")
    axes.axvspan(*window, color="0.92")
    axes.axhspan(600, 1000, color="0.85", alpha=0.5)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (MHz)")
    axes.set_title(title, fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"wrote {args.output}", flush=True)


if __name__ == "__main__":
    sys.exit(main())
