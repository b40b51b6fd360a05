#!/usr/bin/env python3
"""Divider frequency sweep and restart lag."""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))
FIGURE = re.compile(r"^(\w+) = (\S+)$")
SPICEINIT = os.path.join(HERE, ".spiceinit")


def deck(corner, frequency, ratio, phase=0.0):
    """Rewrite the bench for one corner, frequency, N and input phase (fraction of a period)."""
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
    text = re.sub(r"^\.param phase=.*$", f".param phase={phase * period:.4g}", text, flags=re.M)
    text = re.sub(r"^let restart_edge = .*$", f"let restart_edge = {restart_edge}", text, flags=re.M)
    step = period / 50
    text = re.sub(r"^tran .*$", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}", text, flags=re.M)
    # Count three periods to keep each run short
    text = text.replace("let edges = vector(5)", "let edges = vector(4)")
    text = text.replace("while k lt 5", "while k lt 4")
    text = text.replace("while k lt 4\n  let window", "while k lt 3\n  let window")
    text = text.replace("let to_time = edges[4]", "let to_time = edges[3]")
    return text


def run(corner, frequency, ratio, phase=0.0):
    """Run one deck in its own folder and return its figures."""
    folder = os.path.join(ROOT, "build", "divider", corner, f"f{frequency / 1e6:.0f}_n{ratio}_p{phase * 100:.0f}")
    os.makedirs(folder, exist_ok=True)

    # Start ngspice in the kit's mode, which it needs for multi-finger widths
    shutil.copy(SPICEINIT, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "divider.sp"), "w") as handle:
        handle.write(deck(corner, frequency, ratio, phase))
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", "divider.sp"], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    if result.returncode != 0 or "ok" not in figures or "ratio_min" not in figures or "own_ns" not in figures:
        sys.exit(f"simulation failed: {folder}")
    if "rise_ps" not in figures or "fall_ps" not in figures:
        sys.exit(f"no input edge figures: {folder}")
    figures["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    return figures


def restart(corner, ratios, phases):
    """Restart lag at 1 GHz over input phases, split at the input edge that restarts the chain."""
    worst_latency = 0.0
    worst_own = 0.0
    earliest_caught = None
    latest_missed = None
    for ratio in ratios:
        for step in range(phases):
            figures = run(corner, 1e9, ratio, step / phases)
            latency = float(figures["latency_ns"])
            wait = float(figures["wait_ns"])
            own = float(figures["own_ns"])
            good = (figures["ok"] == "1" and float(figures["ratio_min"]) == ratio
                    and float(figures["ratio_max"]) == ratio)
            print(f"{corner} 1 GHz N={ratio} phase {step}/{phases}: latency {latency:.3f} ns, "
                  f"input edge {wait:.3f} ns after ref, own {own:.3f} ns, power {figures['power_mw']} mW, "
                  f"cpu {figures['cpu_s']:.0f} s, "
                  f"{'exact' if good else 'NOT exact'}", flush=True)
            if not good:
                sys.exit(f"restart run not exact: {corner} N={ratio} phase {step}/{phases}")
            worst_latency = max(worst_latency, latency)
            worst_own = max(worst_own, own)
            # An edge later than one period after ref means the first edge was missed
            if wait < 1.0:
                earliest_caught = wait if earliest_caught is None else min(earliest_caught, wait)
            else:
                missed = wait - 1.0
                latest_missed = missed if latest_missed is None else max(latest_missed, missed)
    print(f"restart_latency_max_ns = {worst_latency:.3f}")
    print(f"restart_own_max_ns = {worst_own:.3f}")
    print(f"restart_earliest_edge_caught_ns = {earliest_caught if earliest_caught is not None else 'none'}")
    print(f"restart_latest_edge_missed_ns = {latest_missed if latest_missed is not None else 'none'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("--frequencies", default="1.2,1.4,1.6,1.8,2.0,2.2,2.4,2.6",
                        help="input frequencies in GHz, ascending")
    parser.add_argument("--ratios", default="12-20")
    parser.add_argument("--restart", type=int, metavar="PHASES",
                        help="measure the restart lag at 1 GHz for N = 12 and 20 at this many input phases")
    args = parser.parse_args()
    low, _, high = args.ratios.partition("-")
    ratios = list(range(int(low), int(high or low) + 1))
    frequencies = [float(value) * 1e9 for value in args.frequencies.split(",")]
    if not os.path.exists(os.path.join(ROOT, "build", "header", f"{args.corner}.spice")):
        sys.exit(f"no header for corner {args.corner}")
    if args.restart:
        restart(args.corner, [12, 20], args.restart)
        return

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
                  f"power {figures['power_mw']} mW, input edges {float(figures['rise_ps']):.0f}/"
                  f"{float(figures['fall_ps']):.0f} ps, cpu {figures['cpu_s']:.0f} s, "
                  f"{'exact' if good else 'NOT exact'}", flush=True)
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
