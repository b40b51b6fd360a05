#!/usr/bin/env python3
"""Ring oscillator tuning sweep"""
import argparse
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
DECK = os.path.join(ROOT, "benches", "blocks", "ring_vco.sp")
NETLIST = os.path.join(ROOT, "build", "xschem", "ring_vco.spice")
CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")
BANDS = range(8)
VCTRL = [round(0.5 + 0.1 * i, 1) for i in range(8)]
WINDOW = (0.6, 1.1)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def header_text(corner, temp=None, vdd=None):
    path = os.path.join(ROOT, "build", "header", f"{corner}.spice")
    if not os.path.isfile(path):
        fail(f"missing {path}, run make headers")
    text = open(path).read()
    if temp is not None:
        text = re.sub(r"^\.temp .*$", f".temp {temp}", text, flags=re.M)
    if vdd is not None:
        text = re.sub(r"^\.param vdd=.*$", f".param vdd={vdd}", text, flags=re.M)
    return text


def run_point(folder, header, band, vctrl):
    """Run the deck once in its own folder and return (freq_mhz, power_mw)."""
    os.makedirs(folder, exist_ok=True)

    # Start ngspice in the kit's mode, which it needs for multi-finger widths
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(header)
    deck = open(DECK).read()
    deck = re.sub(r"^\.include .*header/.*$", ".include header.spice", deck, count=1, flags=re.M)
    deck = re.sub(r"^\.include .*ring_vco\.spice$", f".include {NETLIST}", deck, count=1, flags=re.M)
    bits = " ".join(f"band{b}={(band >> b) & 1}" for b in (2, 1, 0))
    deck = re.sub(r"^\.param band2=.*$", f".param {bits}", deck, count=1, flags=re.M)
    deck = re.sub(r"^\.param vctrl=.*$", f".param vctrl={vctrl}", deck, count=1, flags=re.M)
    with open(os.path.join(folder, "ring_vco.sp"), "w") as handle:
        handle.write(deck)

    result = subprocess.run(["ngspice", "-b", "ring_vco.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode} in {folder}")
    if re.search(r"Fatal|aborted", log) or "final measures" not in log:
        fail(f"failed simulation in {folder}")
    if re.search(r"failed", log.split("final measures", 1)[1]):
        fail(f"failed measure or simulation in {folder}")

    values = {}
    for name in ("freq_mhz", "power_mw"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", log, flags=re.M)
        if not match:
            fail(f"no {name} in {folder}")
        values[name] = float(match.group(1))
        if not math.isfinite(values[name]) or values[name] <= 0:
            fail(f"bad {name} = {values[name]} in {folder}")
    return values["freq_mhz"], values["power_mw"]


def summarize(table):
    """Return range, worst overlap and the gain where the bands reach 1 GHz."""
    inside = [v for v in VCTRL if WINDOW[0] - 1e-9 <= v <= WINDOW[1] + 1e-9]
    low = {b: min(table[b, v][0] for v in inside) for b in BANDS}
    high = {b: max(table[b, v][0] for v in inside) for b in BANDS}
    overlaps = [100 * (high[b] - low[b + 1]) / low[b + 1] for b in list(BANDS)[:-1]]

    # band whose 1 GHz point lies nearest the window centre
    best = None
    for b in BANDS:
        freqs = np.array([table[b, v][0] for v in inside])
        if freqs[0] <= 1000 <= freqs[-1] and np.all(np.diff(freqs) > 0):
            vctrl = float(np.interp(1000, freqs, inside))
            if best is None or abs(vctrl - 0.85) < abs(best[1] - 0.85):
                best = (b, vctrl)
    if best is None:
        return low, high, overlaps, None
    band, vctrl = best
    index = min(max(int(np.searchsorted(inside, vctrl)), 1), len(inside) - 1)
    v0, v1 = inside[index - 1], inside[index]
    gain = (table[band, v1][0] - table[band, v0][0]) / (v1 - v0)
    power = float(np.interp(vctrl, inside, [table[band, v][1] for v in inside]))
    return low, high, overlaps, (band, vctrl, gain, power)


def sweep(corner):
    header = header_text(corner)
    table = {}
    for band in BANDS:
        for vctrl in VCTRL:
            folder = os.path.join(ROOT, "build", "ring_vco", corner, f"band{band}_vctrl{vctrl:.1f}")
            table[band, vctrl] = run_point(folder, header, band, vctrl)
            print(f"{corner} band {band} vctrl {vctrl:.1f}: {table[band, vctrl][0]:.1f} MHz, "
                  f"{table[band, vctrl][1]:.3f} mW", flush=True)

    # write the table
    csv = os.path.join(ROOT, "build", "ring_vco", f"tuning_{corner}.csv")
    with open(csv, "w") as handle:
        handle.write("band,vctrl,freq_mhz,power_mw\n")
        for band in BANDS:
            for vctrl in VCTRL:
                freq, power = table[band, vctrl]
                handle.write(f"{band},{vctrl:.1f},{freq:.2f},{power:.4f}\n")
    print(f"wrote {csv}")

    # print the figures
    low, high, overlaps, one_ghz = summarize(table)
    print(f"fmin_mhz = {low[0]:.1f}")
    print(f"fmax_mhz = {high[7]:.1f}")
    print(f"overlap_pct = {min(overlaps):.1f}")
    for b in list(BANDS)[:-1]:
        print(f"overlap band {b}-{b + 1}: {overlaps[b]:.1f} %")
    if one_ghz is None:
        print("gain_mhz_per_v = none, no band reaches 1 GHz inside the window")
    else:
        band, vctrl, gain, power = one_ghz
        print(f"band_1ghz = {band}")
        print(f"vctrl_1ghz = {vctrl:.3f}")
        print(f"gain_mhz_per_v = {gain:.0f}")
        print(f"power_1ghz_mw = {power:.3f}")


def drift(band, vctrl):
    """Run one band and control voltage at tt over temperature and supply."""
    results = {}
    for temp in (-40, 27, 125):
        for vdd in (1.71, 1.8, 1.89):
            folder = os.path.join(ROOT, "build", "ring_vco", "drift", f"t{temp}_v{vdd}")
            results[temp, vdd] = run_point(folder, header_text("tt", temp, vdd), band, vctrl)[0]
            print(f"tt {temp} C {vdd} V band {band} vctrl {vctrl}: {results[temp, vdd]:.1f} MHz", flush=True)
    nominal = results[27, 1.8]
    print("temp_c,vdd_v,freq_mhz,drift_pct")
    for (temp, vdd), freq in results.items():
        print(f"{temp},{vdd},{freq:.1f},{100 * (freq / nominal - 1):+.1f}")
    worst = max(abs(freq / nominal - 1) for freq in results.values())
    print(f"drift_pct = {100 * worst:.1f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--drift", nargs=2, metavar=("BAND", "VCTRL"),
                        help="run one band and control voltage over temperature and supply at tt instead")
    args = parser.parse_args()
    if not os.path.isfile(NETLIST):
        fail(f"missing {NETLIST}, run make build/xschem/ring_vco.spice")
    if args.drift:
        drift(int(args.drift[0]), float(args.drift[1]))
    else:
        sweep(args.corner)


if __name__ == "__main__":
    main()
