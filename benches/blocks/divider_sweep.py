#!/usr/bin/env python3
"""Divider frequency sweep."""
import argparse
import math
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def deck(corner, frequency, ratio):
    """Rewrite the bench for one corner, frequency and N."""
    with open(os.path.join(HERE, "divider.sp")) as handle:
        text = handle.read()
    period = 1 / frequency
    hold_edge = 2 if 18e-9 * frequency >= 1.5 * ratio else 3
    holds = math.ceil(((ratio + 5) * period + 2e-9) / 20e-9)
    restart_edge = hold_edge + holds
    restart = 1e-9 + 20e-9 * (restart_edge - 1)
    stop = restart + 1e-9 + (4 + 3.5 * ratio) * period
    bits = " ".join(f"b{k}={(ratio >> k) & 1}" for k in range(4, -1, -1))
    text = text.replace("../../build/header/tt.spice", os.path.join(ROOT, "build", "header", f"{corner}.spice"))
    text = text.replace("../../", ROOT + "/")
    text = re.sub(r"^\.param fin=.*$", f".param fin={frequency:.6g}", text, flags=re.M)
    text = re.sub(r"^\.param b4=.*$", f".param {bits}", text, flags=re.M)
    text = re.sub(r"^\.param hold_edge=.*$", f".param hold_edge={hold_edge} holds={holds}", text, flags=re.M)
    text = re.sub(r"^let restart_edge = .*$", f"let restart_edge = {restart_edge}", text, flags=re.M)
    step = period / 50
    text = re.sub(r"^tran .*$", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", text, flags=re.M)
    # Count three periods to keep each run short
    text = text.replace("let edges = vector(5)", "let edges = vector(4)")
    text = text.replace("while k lt 5", "while k lt 4")
    text = text.replace("while k lt 4\n  let window", "while k lt 3\n  let window")
    text = text.replace("let to_time = edges[4]", "let to_time = edges[3]")
    return text


def run(corner, frequency, ratio):
    """Run one deck in its own folder and return its figures."""
    folder = os.path.join(ROOT, "build", "divider", corner, f"f{frequency / 1e6:.0f}_n{ratio}")
    os.makedirs(folder, exist_ok=True)

    # Start ngspice in the kit's mode, which it needs for multi-finger widths
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "divider.sp"), "w") as handle:
        handle.write(deck(corner, frequency, ratio))
    result = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    if result.returncode != 0 or "ok" not in figures or "ratio_min" not in figures:
        sys.exit(f"simulation failed: {folder}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--frequencies", default="1.2,1.4,1.6,1.8,2.0,2.2,2.4,2.6",
                        help="input frequencies in GHz, ascending")
    parser.add_argument("--ratios", default="12-20")
    args = parser.parse_args()
    low, _, high = args.ratios.partition("-")
    ratios = list(range(int(low), int(high or low) + 1))
    frequencies = [float(value) * 1e9 for value in args.frequencies.split(",")]
    if not os.path.exists(os.path.join(ROOT, "build", "header", f"{args.corner}.spice")):
        sys.exit(f"no header for corner {args.corner}")

    highest = None
    for frequency in frequencies:
        exact = True
        for ratio in ratios:
            figures = run(args.corner, frequency, ratio)
            # A restart later than four input periods and 1 ns means the hold missed its point
            restarted = float(figures["latency_ns"]) < 4e9 / frequency + 1
            good = (figures["ok"] == "1" and float(figures["ratio_min"]) == ratio
                    and float(figures["ratio_max"]) == ratio and restarted)
            print(f"{args.corner} {frequency / 1e9:.3f} GHz N={ratio}: ratio {figures['ratio_min']} to "
                  f"{figures['ratio_max']}, latency {figures['latency_ns']} ns, width {figures['width_ns']} ns, "
                  f"power {figures['power_mw']} mW, {'exact' if good else 'NOT exact'}", flush=True)
            if not good:
                exact = False
                break
        if not exact:
            break
        highest = frequency
    if highest is None:
        print(f"highest_exact_ghz = none (fails at {frequencies[0] / 1e9:.3f} GHz)")
    else:
        print(f"highest_exact_ghz = {highest / 1e9:.3f}")


if __name__ == "__main__":
    main()
