#!/usr/bin/env python3
"""Ring oscillator tuning sweep"""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
DECK = os.path.join(ROOT, "benches", "blocks", "ring_vco.sp")
SPICEINIT = os.path.join(ROOT, "benches", "blocks", ".spiceinit")
NETLIST = os.path.join(ROOT, "build", "xschem", "ring_vco.spice")
BIAS_NETLIST = os.path.join(ROOT, "build", "xschem", "bias.spice")
CORNERS = ("tt", "ss", "ff", "ss_cold", "ff_hot")
BANDS = range(8)
GRID = [round(0.5 + 0.1 * i, 1) for i in range(8)]

# Ladder taps of the bias cell as fractions of vdd (30 units, taps at 10, 14 and 18)
# The bias ladder's taps: vmid sits in the middle of a split unit
TAP_FRACTIONS = {"vlow": 10 / 30, "vmid": 13.5 / 30, "vhigh": 18 / 30}

# The bias cell and its iref load replace the ideal ibias source, on a supply of their own.
# Its enable is high from the start, so the operating point starts it. The sequence gives
# the bias 64 reference cycles before the first count, far longer than its start.
BIAS_LINES = (
    f".include {BIAS_NETLIST}\n"
    "vbias_supply bias_vdd 0 'vdd'\n"
    "vbias_enable bias_enable_source 0 'vdd'\n"
    "rbias_enable bias_enable_source bias_enable 1k\n"
    "xbias bias_vdd vss bias_enable ibias iref vlow vmid vhigh bias\n"
    "xiref_load iref iref 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 "
    "nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1"
)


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


def header_vdd(header):
    match = re.search(r"^\.param vdd=(\S+)", header, flags=re.M)
    if not match:
        fail("no .param vdd in the corner header")
    return float(match.group(1))


def deck_text(band, vctrl, bias):
    deck = open(DECK).read()
    deck = re.sub(r"^\.include .*header/.*$", ".include header.spice", deck, count=1, flags=re.M)
    deck = re.sub(r"^\.include .*ring_vco\.spice$", f".include {NETLIST}", deck, count=1, flags=re.M)
    bits = " ".join(f"band{b}={(band >> b) & 1}" for b in (2, 1, 0))
    deck = re.sub(r"^\.param band2=.*$", f".param {bits}", deck, count=1, flags=re.M)
    deck = re.sub(r"^\.param vctrl=.*$", f".param vctrl={vctrl:.4f}", deck, count=1, flags=re.M)
    if bias:
        deck, count = re.subn(r"^bibias .*$", BIAS_LINES, deck, count=1, flags=re.M)
        if count != 1:
            fail("no ibias source line in the deck")
    return deck


def run_point(folder, header, band, vctrl, bias=False):
    """Run the deck once in its own folder and return its figures."""
    os.makedirs(folder, exist_ok=True)

    # Copy the shared start-up file, which sets the kit's finger mode
    shutil.copyfile(SPICEINIT, os.path.join(folder, ".spiceinit"))
    with open(os.path.join(folder, "header.spice"), "w") as handle:
        handle.write(header)
    with open(os.path.join(folder, "ring_vco.sp"), "w") as handle:
        handle.write(deck_text(band, vctrl, bias))

    result = subprocess.run(["ngspice", "-b", "ring_vco.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "ngspice.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode} in {folder}")
    if re.search(r"Fatal|aborted", log) or "final measures" not in log:
        fail(f"failed simulation in {folder}")
    final = log.split("final measures", 1)[1]
    if re.search(r"failed", final):
        fail(f"failed measure or simulation in {folder}")

    values = {}
    for name in ("freq_mhz", "power_mw", "duty_pct", "swing_pct", "ring_supply_avg"):
        match = re.search(rf"^{name}\s*=\s*(\S+)", final, flags=re.M)
        if not match:
            fail(f"no {name} in {folder}")
        values[name] = float(match.group(1))
        if not math.isfinite(values[name]) or values[name] <= 0:
            fail(f"bad {name} = {values[name]} in {folder}")
    return values


def run_all(points, jobs, report):
    """Run (folder, header, band, vctrl, bias) points, one ngspice process per worker."""
    def run(point):
        values = run_point(*point)
        report(point, values)
        return values

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(run, points))


def band_centre(vctrl, freq):
    """vctrl where the band reaches the mean of its end frequencies."""
    target = 0.5 * (freq[0] + freq[-1])
    return float(np.interp(target, freq, vctrl))


def summarize(table, taps):
    """Range, spans, overlaps and the 1 GHz point inside the window of the taps."""
    low_tap, high_tap = taps["vlow"], taps["vhigh"]
    figures = {"low": {}, "high": {}, "span": {}, "centre": {}}
    for b in BANDS:
        inside = sorted(v for v in table[b] if low_tap - 1e-6 <= v <= high_tap + 1e-6)
        freqs = np.array([table[b][v]["freq_mhz"] for v in inside])
        if np.any(np.diff(freqs) <= 0):
            fail(f"band {b} does not rise with vctrl inside the window")
        figures["low"][b], figures["high"][b] = freqs[0], freqs[-1]
        figures["span"][b] = 100 * (freqs[-1] - freqs[0]) / (freqs[-1] + freqs[0])
        figures["centre"][b] = band_centre(inside, freqs)
    figures["overlap"] = [100 * (figures["high"][b] - figures["low"][b + 1]) / figures["low"][b + 1]
                          for b in list(BANDS)[:-1]]

    # band whose 1 GHz point lies nearest vmid
    best = None
    for b in BANDS:
        inside = sorted(v for v in table[b] if low_tap - 1e-6 <= v <= high_tap + 1e-6)
        freqs = [table[b][v]["freq_mhz"] for v in inside]
        if freqs[0] <= 1000 <= freqs[-1]:
            vctrl = float(np.interp(1000, freqs, inside))
            if best is None or abs(vctrl - taps["vmid"]) < abs(best[1] - taps["vmid"]):
                best = (b, vctrl, inside, freqs)
    figures["one_ghz"] = None
    if best is not None:
        band, vctrl, inside, freqs = best
        index = min(max(int(np.searchsorted(inside, vctrl)), 1), len(inside) - 1)
        v0, v1 = inside[index - 1], inside[index]
        gain = (freqs[index] - freqs[index - 1]) / (v1 - v0)
        power = float(np.interp(vctrl, inside, [table[band][v]["power_mw"] for v in inside]))
        duty = float(np.interp(vctrl, inside, [table[band][v]["duty_pct"] for v in inside]))
        figures["one_ghz"] = (band, vctrl, gain, power, duty)
    return figures


def sweep(corner, jobs, bias, fractions):
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    header = header_text(corner)
    vdd = header_vdd(header)
    taps = {name: fraction * vdd for name, fraction in fractions.items()}
    vctrls = sorted(set(GRID) | {round(v, 4) for v in taps.values()})
    tag = f"{corner}_bias" if bias else corner
    if fractions != TAP_FRACTIONS:
        tag += "_taps" + "_".join(f"{30 * f:g}" for f in fractions.values())
    print(f"{corner}: vdd {vdd} V, taps vlow {taps['vlow']:.3f}, vmid {taps['vmid']:.3f}, vhigh {taps['vhigh']:.3f} V, "
          f"ibias from {'the bias cell' if bias else 'the ideal source'}", flush=True)

    # run every band at every point
    points = [(os.path.join(ROOT, "build", "ring_vco", tag, f"band{band}_vctrl{vctrl:.4f}"), header, band, vctrl, bias)
              for band in BANDS for vctrl in vctrls]
    def report(point, values):
        print(f"{corner} band {point[2]} vctrl {point[3]:.3f}: {values['freq_mhz']:.1f} MHz, {values['power_mw']:.3f} mW, "
              f"duty {values['duty_pct']:.1f} %, ring_supply {values['ring_supply_avg']:.3f} V", flush=True)

    table = {band: {} for band in BANDS}
    for point, values in zip(points, run_all(points, jobs, report)):
        table[point[2]][point[3]] = values

    # write the table
    csv = os.path.join(ROOT, "build", "ring_vco", f"tuning_{tag}.csv")
    with open(csv, "w") as handle:
        handle.write("band,vctrl,freq_mhz,power_mw,duty_pct,swing_pct\n")
        for band in BANDS:
            for vctrl in vctrls:
                row = table[band][vctrl]
                handle.write(f"{band},{vctrl:.4f},{row['freq_mhz']:.2f},{row['power_mw']:.4f},"
                             f"{row['duty_pct']:.2f},{row['swing_pct']:.2f}\n")
    print(f"wrote {csv}")

    # print the figures
    figures = summarize(table, taps)
    worst = int(np.argmin(figures["overlap"]))
    narrow = min(BANDS, key=lambda b: figures["span"][b])
    duties = [row["duty_pct"] for band in BANDS for vctrl, row in table[band].items()
              if taps["vlow"] - 1e-6 <= vctrl <= taps["vhigh"] + 1e-6]
    print(f"vlow_v = {taps['vlow']:.3f}")
    print(f"vmid_v = {taps['vmid']:.3f}")
    print(f"vhigh_v = {taps['vhigh']:.3f}")
    print(f"fmin_mhz = {figures['low'][0]:.1f}")
    print(f"fmax_mhz = {figures['high'][7]:.1f}")
    print(f"span_min_pct = {figures['span'][narrow]:.1f} (band {narrow})")
    print(f"span_max_pct = {max(figures['span'].values()):.1f}")
    print(f"overlap_pct = {figures['overlap'][worst]:.1f} (bands {worst}-{worst + 1})")
    for b in list(BANDS)[:-1]:
        print(f"overlap band {b}-{b + 1}: {figures['overlap'][b]:.1f} %")
    centre = float(np.mean(list(figures["centre"].values())))
    print(f"centre_v = {centre:.3f} (mean over the bands of the vctrl at each band's mid frequency)")
    print(f"duty_pct = {min(duties):.1f} to {max(duties):.1f}")
    if figures["one_ghz"] is None:
        print("gain_mhz_per_v = none, no band reaches 1 GHz inside the window")
    else:
        band, vctrl, gain, power, duty = figures["one_ghz"]
        print(f"band_1ghz = {band}")
        print(f"vctrl_1ghz = {vctrl:.3f}")
        print(f"gain_mhz_per_v = {gain:.0f}")
        print(f"power_1ghz_mw = {power:.3f}")
        print(f"duty_1ghz_pct = {duty:.1f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime) / 60
    print(f"cpu_min = {cpu:.1f}")


def drift(band, vctrl, jobs, bias):
    """Run one band and control voltage at tt over temperature and supply."""
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    grid = [(temp, vdd) for temp in (-40, 27, 125) for vdd in (1.71, 1.8, 1.89)]
    tag = f"drift_band{band}_vctrl{vctrl:.3f}" + ("_bias" if bias else "")
    points = [(os.path.join(ROOT, "build", "ring_vco", tag, f"t{temp}_v{vdd}"), header_text("tt", temp, vdd),
               band, vctrl, bias) for temp, vdd in grid]
    def report(point, values):
        print(f"tt {os.path.basename(point[0])} band {band} vctrl {vctrl}: {values['freq_mhz']:.1f} MHz", flush=True)

    results = {}
    for (temp, vdd), values in zip(grid, run_all(points, jobs, report)):
        results[temp, vdd] = values["freq_mhz"]
    nominal = results[27, 1.8]
    print("temp_c,vdd_v,freq_mhz,drift_pct")
    for (temp, vdd), freq in results.items():
        print(f"{temp},{vdd},{freq:.1f},{100 * (freq / nominal - 1):+.1f}")
    supply = max(abs(results[27, vdd] / nominal - 1) for vdd in (1.71, 1.89))
    temperature = max(abs(results[temp, 1.8] / nominal - 1) for temp in (-40, 125))
    worst = max(abs(freq / nominal - 1) for freq in results.values())
    print(f"supply_drift_pct = {100 * supply:.1f}")
    print(f"temperature_drift_pct = {100 * temperature:.1f}")
    print(f"drift_pct = {100 * worst:.1f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime) / 60:.1f}")


def band_change_deck(first, second, vctrl, change, windows, periods):
    """The sweep's deck with the band code stepped from first to second at time change."""
    deck = deck_text(first, vctrl, False)
    for b in (2, 1, 0):
        before, after = (first >> b) & 1, (second >> b) & 1
        line = (f"vband{b} band{b}_source 0 pwl(0 '{before}*vbit' {change:.4g} '{before}*vbit' "
                f"{change + 100e-12:.4g} '{after}*vbit')")
        deck, count = re.subn(rf"^vband{b} .*$", line, deck, count=1, flags=re.M)
        if count != 1:
            fail(f"no band{b} source line in the deck")

    # count a fixed number of periods from each window start
    t_end = change + windows[-1] + periods / 300e6
    measures = []
    for index, offset in enumerate(windows):
        start = change + offset
        measures.append(f"meas tran start{index} when v(out)=vhalf rise=1 td={start:.6g}")
        measures.append(f"meas tran stop{index} when v(out)=vhalf rise={periods + 1} td={start:.6g}")
        measures.append(f"let freq{index} = {periods} * 1e-6 / (stop{index} - start{index})")
    control = "\n".join([
        ".control",
        "set num_threads=1",
        f"tran 10p {t_end:.6g} 0 10p",
        "let vhalf = 0.5 * v(vdd)[0]",
        "echo final measures",
        *measures,
        "print " + " ".join(f"freq{index}" for index in range(len(windows))),
        ".endc",
    ])
    deck, count = re.subn(r"^\.control$.*^\.endc$", control, deck, count=1, flags=re.M | re.S)
    if count != 1:
        fail("no control section in the deck")
    return deck


def band_change(corner, first, second, vctrl, jobs):
    """Step the band code once and follow the frequency for 3 us after the step."""
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    header = header_text(corner)
    vdd = header_vdd(header)
    if vctrl is None:
        vctrl = TAP_FRACTIONS["vmid"] * vdd
    change = 300e-9
    windows = [-180e-9, 80e-9, 0.5e-6, 1e-6, 2e-6, 3e-6]
    periods = 64
    cases = [(first, second), (second, first)]
    print(f"{corner}: vdd {vdd} V, vctrl {vctrl:.3f} V, band step at {change * 1e9:.0f} ns, "
          f"{periods} periods counted from each window start, netlist {NETLIST}", flush=True)

    def run(case):
        before, after = case
        folder = os.path.join(ROOT, "build", "ring_vco", f"band_change_{corner}_{before}_{after}_vctrl{vctrl:.3f}")
        os.makedirs(folder, exist_ok=True)
        shutil.copyfile(SPICEINIT, os.path.join(folder, ".spiceinit"))
        with open(os.path.join(folder, "header.spice"), "w") as handle:
            handle.write(header)
        with open(os.path.join(folder, "ring_vco.sp"), "w") as handle:
            handle.write(band_change_deck(before, after, vctrl, change, windows, periods))
        print(f"{corner} band {before} to {after}: running in {folder}", flush=True)
        result = subprocess.run(["ngspice", "-b", "ring_vco.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(folder, "ngspice.log"), "w") as handle:
            handle.write(log)
        if result.returncode != 0 or "final measures" not in log:
            fail(f"failed simulation in {folder}")
        final = log.split("final measures", 1)[1]
        if re.search(r"failed", final):
            fail(f"failed measure in {folder}")
        freqs = []
        for index in range(len(windows)):
            match = re.search(rf"^freq{index}\s*=\s*(\S+)", final, flags=re.M)
            if not match:
                fail(f"no freq{index} in {folder}")
            freqs.append(float(match.group(1)))
            if not math.isfinite(freqs[-1]) or freqs[-1] <= 0:
                fail(f"bad freq{index} = {freqs[-1]} in {folder}")
        return freqs

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(run, cases))

    # judge each step against the frequency 3 us after it
    missed = 0
    for (before, after), freqs in zip(cases, results):
        final = freqs[-1]
        name = f"band_change_{before}_{after}"
        print(f"{name}: before {freqs[0]:.2f} MHz, after the step "
              + ", ".join(f"{offset * 1e9:.0f} ns {freq:.2f}" for offset, freq in zip(windows[1:], freqs[1:])) + " MHz")
        error_1us = 100 * (freqs[3] / final - 1)
        error_2us = 100 * (freqs[4] / final - 1)

        # A ring still moving between 2 and 3 us has no settled frequency to judge against
        settled = abs(error_2us) <= 0.02
        met = settled and abs(error_1us) <= 0.1
        missed += not met
        print(f"{name}_settled_mhz = {final:.2f}" + ("" if settled else " (still moving, not settled)"))
        print(f"{name}_error_1us_pct = {error_1us:+.3f} ({'met' if met else 'missed'}, limit 0.1)")
        print(f"{name}_error_2us_pct = {error_2us:+.3f} (limit 0.02 for a settled ring)")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_min = {(used.ru_utime + used.ru_stime - start.ru_utime - start.ru_stime) / 60:.1f}")
    return missed


def main():
    global NETLIST
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", choices=CORNERS)
    parser.add_argument("--drift", nargs=2, metavar=("BAND", "VCTRL"),
                        help="run one band and control voltage over temperature and supply at tt instead")
    parser.add_argument("--band-change", nargs=2, type=int, metavar=("FIRST", "SECOND"),
                        help="step the band from FIRST to SECOND and back, at the corner's vmid tap or --vctrl")
    parser.add_argument("--vctrl", type=float, help="control voltage of the band change")
    parser.add_argument("--netlist", default=NETLIST, help="ring_vco netlist to simulate")
    parser.add_argument("--bias", action="store_true", help="feed ibias from the bias cell instead of the ideal source")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes at once, one thread each")
    parser.add_argument("--taps", nargs=3, type=float, metavar=("LOW", "MID", "HIGH"),
                        help="ladder units of 30 under vlow, vmid and vhigh, instead of 10, 13.5 and 18")
    args = parser.parse_args()
    NETLIST = os.path.abspath(args.netlist)
    fractions = TAP_FRACTIONS
    if args.taps:
        if not 0 < args.taps[0] < args.taps[1] < args.taps[2] < 30:
            fail("--taps needs 0 < LOW < MID < HIGH < 30")
        fractions = {name: units / 30 for name, units in zip(("vlow", "vmid", "vhigh"), args.taps)}
    for path in (NETLIST, SPICEINIT) + ((BIAS_NETLIST,) if args.bias else ()):
        if not os.path.isfile(path):
            fail(f"missing {path}, run make netlists")
    if args.jobs < 1:
        fail("--jobs must be at least 1")
    if args.band_change:
        if not all(0 <= band <= 7 for band in args.band_change) or args.band_change[0] == args.band_change[1]:
            fail("--band-change needs two different bands from 0 to 7")
        if band_change(args.corner, *args.band_change, args.vctrl, args.jobs):
            sys.exit(1)
    elif args.drift:
        drift(int(args.drift[0]), float(args.drift[1]), args.jobs, args.bias)
    else:
        sweep(args.corner, args.jobs, args.bias, fractions)


if __name__ == "__main__":
    main()
