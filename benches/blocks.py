#!/usr/bin/env python3
"""soncorepll block figures and model rows"""

import argparse
import concurrent.futures
import json
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from soncorepll import measure, provenance  # noqa: E402
from header import header as corner_header  # noqa: E402
from simulate import (MAX_STEP, BenchError, Setup, instance, load_model, log, pulse_level, read_table,  # noqa: E402
                      read_values, ring_curve, run_ngspice, static_level, wires, word_levels)

F_REF = 50e6
T_REF = 1 / F_REF
N_VALUES = range(12, 21)
BANDS = range(8)
VCTRL = [0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2]
PUMP_VCTRL = VCTRL
TRIMS = range(1, 32)
TRIM_NOMINAL = 16

# Pump table for a calibration, which reads only the ring's curves and the taps
# A straight pump at every code, for the calibrations and the part of a cold start before the logic closes the
# loop, neither of which uses it
STAND_IN_PUMP = {"vctrl": [0.5, 1.2], "trim": list(range(1, 32)),
                 "up_a": [[1.25e-6 * code] * 2 for code in range(1, 32)],
                 "dn_a": [[1.25e-6 * code] * 2 for code in range(1, 32)],
                 "boost_up_a": [[3.75e-6 * code] * 2 for code in range(1, 32)],
                 "boost_dn_a": [[3.75e-6 * code] * 2 for code in range(1, 32)],
                 "delivered": {str(code): dict(dict.fromkeys(("up", "dn", "boost_up", "boost_dn"), 1.0),
                                               boost_offset_c=0.0) for code in range(1, 32)}}

SETTLE_LIMIT_PCT = 1.0
T_EDGE = 0.2e-9

# Divider restart times, with reference edges at 10 ns + k x 20 ns
T_SYNC = 35e-9
T_RELEASE = 65e-9
T_RESTART = 70e-9
T_RESTART_STOP = 100e-9

COLD_START_CYCLES = 2000


# Figure arithmetic

def band_span(vctrl, freq_hz, vlow, vhigh):
    """Lowest and highest frequency of one curve inside [vlow, vhigh], piecewise linear."""
    vctrl = np.asarray(vctrl, dtype=float)
    freq_hz = np.asarray(freq_hz, dtype=float)
    if vctrl.size < 2 or vctrl.size != freq_hz.size:
        raise BenchError("a band curve needs at least two points of vctrl and frequency")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(freq_hz))):
        raise BenchError("a band curve holds a value that is not finite")
    if np.any(np.diff(vctrl) <= 0):
        raise BenchError("a band curve's vctrl does not rise strictly")
    if not vctrl[0] <= vlow < vhigh <= vctrl[-1]:
        raise BenchError(f"the window {vlow:.3f} to {vhigh:.3f} V is not inside the curve's "
                         f"{vctrl[0]:.3f} to {vctrl[-1]:.3f} V")
    inside = np.concatenate(([vlow], vctrl[(vctrl > vlow) & (vctrl < vhigh)], [vhigh]))
    values = np.interp(inside, vctrl, freq_hz)
    return float(values.min()), float(values.max())


def overlap_pct(span_a, span_b):
    """Shared range of two bands over the faster band's lowest frequency, in percent."""
    (low_a, high_a), (low_b, high_b) = span_a, span_b
    faster_low = low_a if low_a + high_a > low_b + high_b else low_b
    shared = min(high_a, high_b) - max(low_a, low_b)
    return 100.0 * shared / faster_low


def unreachable(spans, n_values=N_VALUES):
    """Values of N whose output frequency no band reaches inside the window."""
    return [n for n in n_values if not any(low <= n * F_REF <= high for low, high in spans)]


# Pump, taps and filter

def static_deck(setup, trims, temp=None, vdd=None):
    temp = setup.temp if temp is None else temp
    vdd = setup.vdd if vdd is None else vdd
    lines = setup.preamble("soncorepll pump currents, bias taps and loop filter", temp, vdd)
    lines += static_level("enable", 1, vdd)
    lines += static_level("boost", 0, vdd)
    for name in ("up", "upb", "dn", "dnb"):
        lines += static_level(name, name.endswith("b"), vdd)
    lines += word_levels("trim", TRIM_NOMINAL, 5, vdd)
    lines += static_level("on", 1, vdd) + static_level("off", 0, vdd)
    low, high = PUMP_VCTRL[0], PUMP_VCTRL[-1]
    step = round(PUMP_VCTRL[1] - PUMP_VCTRL[0], 6)

    # Load the bias with the pump, the ring and the presets
    presets_off = {"boost": "off", "preset_low": "off", "preset_mid": "off", "preset_high": "off"}
    lines += [
        instance("xbias"),
        instance("xvco", {"vctrl": "vring", "band2": "off", "band1": "off", "band0": "off"}),
        "vring vring 0 0.85",
        instance("xpump", {"vctrl": "out"}),
        f"vout out 0 {low:g}",
        instance("xfilter", dict(presets_off, vctrl="vpreset"), "_preset"),
        "vpreset vpreset 0 0.85",
    ]
    lines += wires({"iref", "ibias", "vlow", "vmid", "vhigh"})

    # Bias each filter at vmid through 1 Gohm, boost off and on
    for name, boost in (("normal", "off"), ("boosted", "on")):
        lines += [instance("xfilter", dict(presets_off, vctrl=f"vctrl_{name}", boost=boost), f"_{name}"),
                  f"iac_{name} 0 vctrl_{name} dc 0 ac 1",
                  f"rset_{name} vctrl_{name} vmid 1G"]

    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option method=trap"]

    # Read the taps
    lines += ["op", "let vlow_v = v(vlow)", "let vmid_v = v(vmid)", "let vhigh_v = v(vhigh)",
              "print vlow_v vmid_v vhigh_v"]

    # Sweep the pump for each trim, side and boost
    for trim in trims:
        for bit in (4, 3, 2, 1, 0):
            lines.append(f"alter vtrim{bit} dc = {vdd if (trim >> bit) & 1 else 0:g}")
        for side in ("up", "dn"):
            on = {"up": side == "up", "dn": side == "dn"}
            for name in ("up", "dn"):
                lines.append(f"alter v{name} dc = {vdd if on[name] else 0:g}")
                lines.append(f"alter v{name}b dc = {0 if on[name] else vdd:g}")
            for boost in (0, 1):
                lines.append(f"alter vboost dc = {vdd if boost else 0:g}")
                lines.append(f"dc vout {low:g} {high:g} {step:g}")
                lines.append(f"wrdata pump_t{trim}_{side}_b{boost}.txt i(vout)")

    # Fit the filter at 1 MHz and 100 MHz
    # The fit uses 1 MHz rather than lower, because the off gates and the bias resistor shunt vctrl at 125 C.
    lines += ["ac dec 1 1meg 100meg", "let omega = 2*pi*real(frequency)", "let top = length(omega) - 1"]
    for name in ("normal", "boosted"):
        lines += [
            f"let admittance = 1/v(vctrl_{name})",
            "let c2 = imag(admittance[top])/omega[top]",
            "let branch = 1/(admittance[0] - j(omega[0]*c2))",
            f"let r_{name} = real(branch)",
            f"let c1_{name} = -1/(omega[0]*imag(branch))",
            f"let c2_{name} = c2",
        ]
    lines += ["let r1_ohm = r_normal", "let r1b_ohm = 1/(1/r_boosted - 1/r_normal)",
              "let c1_f = c1_normal", "let c2_f = c2_normal",
              "print r1_ohm r1b_ohm c1_f c2_f", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(setup, trims, temp=None, vdd=None):
    """The static deck's bias, pump and preset load with the code sweeps alone.

    The ring and the filters of the impedance fit are left out here, because the code sweeps need a gmin
    stepping at every point and the ring doubles its cost. The ring draws on ibias, not on iref, and the
    currents with and without it agreed within 5 ppm at tt, ss and ff.
    """
    kept = []
    for line in static_deck(setup, trims, temp, vdd).splitlines():
        words = line.split()
        if words and (words[0] in ("xvco", "vring") or words[0].endswith(("_normal", "_boosted"))):
            continue
        if line.startswith("ac "):
            break
        kept.append(line)
    return "\n".join(kept + [".endc", ".end"]) + "\n"


def taps_and_filter(setup, folder, temp=None, vdd=None):
    text = run_ngspice(static_deck(setup, (), temp, vdd), folder, "static")
    values = read_values(text, ["vlow_v", "vmid_v", "vhigh_v", "r1_ohm", "r1b_ohm", "c1_f", "c2_f"])
    taps = {"vlow": values["vlow_v"], "vmid": values["vmid_v"], "vhigh": values["vhigh_v"]}
    for name in ("r1_ohm", "r1b_ohm", "c1_f", "c2_f"):
        if values[name] <= 0:
            raise BenchError(f"the filter fit gave {name} = {values[name]:.4g}")
    return taps, {"r1": values["r1_ohm"], "c1": values["c1_f"], "c2": values["c2_f"], "r1b": values["r1b_ohm"]}


def code_currents(setup, folder, trims, temp=None, vdd=None):
    """Static UP and DN currents against vctrl at each code, of the normal and the boost legs, in one run."""
    run_ngspice(pump_deck(setup, list(trims), temp, vdd), folder, "pump")
    table = []
    for trim in trims:
        legs = {}
        for side in ("up", "dn"):
            sign = 1.0 if side == "up" else -1.0
            currents = []
            for boost in (0, 1):
                waves = read_table(folder / f"pump_t{trim}_{side}_b{boost}.txt", ["i(vout)"])
                sweep = waves[next(iter(waves))]
                if sweep.size != len(PUMP_VCTRL) or np.max(np.abs(sweep - PUMP_VCTRL)) > 1e-6:
                    raise BenchError(f"pump sweep for trim {trim} {side} did not cover {PUMP_VCTRL}")
                currents.append(sign * waves["i(vout)"])
            normal, extra = currents[0], currents[1] - currents[0]
            if np.any(normal <= 0) or np.any(extra <= 0):
                raise BenchError(f"the pump's {side} current at trim {trim} is not positive: normal "
                                 f"{normal.tolist()}, boost legs {extra.tolist()}")
            legs[f"{side}_a"] = normal.tolist()
            legs[f"boost_{side}_a"] = extra.tolist()
        table.append(legs)
    return table


def pump_currents(setup, folder, trims, temp=None, vdd=None):
    """The pump table at the given codes.

    Every code runs in one deck, which shares the operating point and the model set-up and costs about half of one
    run a code, with the same currents to the last printed digit (hold bench runs of 22:17 and 22:28 UTC on
    23 December).
    """
    trims = list(trims)
    results = code_currents(setup, folder / "pump_codes", trims, temp, vdd)
    pump = {"vctrl": list(PUMP_VCTRL), "trim": trims}
    for key in ("up_a", "dn_a", "boost_up_a", "boost_dn_a"):
        pump[key] = [legs[key] for legs in results]
    return pump


def near_lock(setup, codes, pump, vmid, folder, jobs):
    """Delivered fractions at each code, from pulses every cycle with leads of 100 and 300 ps on each side."""
    import pump_pulses
    header = setup.header(setup.temp, setup.vdd)
    includes = [str(path) for path in setup.includes]
    tasks = []
    for code in codes:
        row = list(pump["trim"]).index(code)
        static = {"vctrl": pump["vctrl"], **{key: [pump[key][row]] for key in
                                            ("up_a", "dn_a", "boost_up_a", "boost_dn_a")}}
        tasks.append((pump_pulses.measure_delivered, (header, includes, setup.vdd, code, static, vmid,
                                               folder / f"near_code{code}")))
    results = run_parallel(jobs, tasks)
    delivered = {}
    for code, fractions in zip(codes, results):
        if sorted(fractions) != ["boost_dn", "boost_offset_c", "boost_up", "dn", "up"]:
            raise BenchError(f"the pulse run at code {code} gave {sorted(fractions)}")
        delivered[str(code)] = fractions
        log(f"trim {code}: delivers " + ", ".join(f"{key} {100 * fractions[key]:.1f} %" for key in
                                                  ("up", "dn", "boost_up", "boost_dn"))
            + f", aligned boosted pair {fractions['boost_offset_c'] * 1e15:.2f} fC")
    return delivered


# Divider restart

def reference_pwl(vdd, stop):
    """50 MHz reference with 1 ns edges and its first rising edge at 10 ns."""
    points = [(0.0, 0.0)]
    edge = 10e-9
    while edge < stop:
        points += [(edge, 0.0), (edge + 1e-9, vdd), (edge + T_REF / 2, vdd), (edge + T_REF / 2 + 1e-9, 0.0)]
        edge += T_REF
    return "pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in points) + ")"


def restart_deck(setup, band, vctrl, n=20, temp=None, vdd=None):
    temp = setup.temp if temp is None else temp
    vdd = setup.vdd if vdd is None else vdd
    lines = setup.preamble(f"soncorepll divider restart at N = {n}, band {band}", temp, vdd)

    # Run the ring from the operating point and raise sync after 35 input periods
    lines += static_level("enable", 1, vdd) + word_levels("band", band, 3, vdd) + word_levels("n", n, 5, vdd)
    lines += pulse_level("sync", [(0, 0), (T_SYNC, 0), (T_SYNC + T_EDGE, vdd), (T_RELEASE, vdd),
                                  (T_RELEASE + T_EDGE, 0)])
    lines += static_level("out_enable", 0, vdd) + static_level("hold", 1, vdd)

    # Feed the reference through 50 ohm and a pad
    lines += [f"vref ref_source 0 {reference_pwl(vdd, T_RESTART_STOP)}", "rref ref_source ref_in 50",
              "cpad ref_in 0 200f", f"vcontrol control 0 {vctrl:.4f}", "rcontrol control vctrl 1k",
              "ccontrol vctrl 0 1.52p"]

    # Place the reference and divider paths
    lines += [instance(name) for name in ("xbias", "xref", "xpfd", "xvco", "xclock", "xdivider")]
    lines += wires({"ref_pfd", "up", "upb", "dn", "dnb", "vco_out", "div_in", "div_clk", "ibias", "iref",
                    "vlow", "vmid", "vhigh"})
    lines += ["rload_iref iref 0 60k", "cload_clk_out clk_out 0 150f", "cload_ref_clk ref_clk 0 20f",
              "cload_late late 0 5f"]
    lines += [
        ".ic v(xvco.ring1)=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap klu",
        "save v(ref_pfd) v(div_clk)",
        f"tran 10p {T_RESTART_STOP:.6e} 0 {MAX_STEP:.3e}",
        "wrdata restart.txt v(ref_pfd) v(div_clk)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def restart_lag(setup, band, vctrl, folder, temp=None, vdd=None):
    """First divided edge after the restart minus its reference edge, in seconds."""
    vdd = setup.vdd if vdd is None else vdd
    run_ngspice(restart_deck(setup, band, vctrl, temp=temp, vdd=vdd), folder, "restart")
    waves = read_table(folder / "restart.txt", ["time", "v(ref_pfd)", "v(div_clk)"])
    try:
        ref = measure.edges(waves["time"], waves["v(ref_pfd)"], vdd / 2)
        fb = measure.edges(waves["time"], waves["v(div_clk)"], vdd / 2)
    except measure.MeasurementError as error:
        raise BenchError(f"restart: {error}") from error
    return first_lag(ref, fb)


def first_lag(ref, fb):
    """The first divided edge after the restart minus the reference edge that follows the restart."""
    compared = T_RESTART + T_REF
    after = fb[fb > T_RESTART + 5e-9]
    if after.size == 0 or ref.size == 0:
        raise BenchError("no divided edge after the divider's restart")
    nearest = ref[np.argmin(np.abs(ref - after[0]))]
    if abs(nearest - compared) > 2e-9 or abs(after[0] - nearest) > T_REF / 2:
        raise BenchError(f"the first divided edge at {after[0] * 1e9:.2f} ns does not follow the reference "
                         f"edge at {compared * 1e9:.0f} ns")
    return float(after[0] - nearest)


# Band figures

def band_figures(bands, taps):
    """Range, overlap and reachable N of the curves inside the window of the taps."""
    spans = [band_span(entry["vctrl"], entry["freq_hz"], taps["vlow"], taps["vhigh"]) for entry in bands]
    overlaps = [overlap_pct(spans[b], spans[b + 1]) for b in range(len(spans) - 1)]
    return {
        "fmin_hz": spans[0][0],
        "fmax_hz": spans[-1][1],
        "overlaps": overlaps,
        "spans": spans,
        "unreachable": unreachable(spans),
    }


def nearest_band(bands, taps, target):
    """The band whose curve meets the target nearest to vmid, and that vctrl."""
    best = None
    for entry in bands:
        freq = np.asarray(entry["freq_hz"])
        if freq.min() <= target <= freq.max() and np.all(np.diff(freq) > 0):
            vctrl = float(np.interp(target, freq, entry["vctrl"]))
            if best is None or abs(vctrl - taps["vmid"]) < abs(best[1] - taps["vmid"]):
                best = (entry["band"], vctrl)
    if best is None:
        raise BenchError(f"no band reaches {target / 1e6:.0f} MHz for the divider restart")
    return best


# Model rows

def calibrations(model, corner):
    results = {}
    for n in N_VALUES:
        calibration = model.calibrate(model.curve_count(corner, n), n)
        if calibration.fail is not None:
            raise BenchError(f"N = {n}: calibration failed with cause {calibration.fail}")
        results[n] = calibration
    return results


def closed_loop_modules():
    """The closed loop and the Verilator-built logic, or a bench error that says why they do not load."""
    try:
        from soncorepll import closed_loop, logic
    except Exception as error:  # noqa: BLE001
        raise BenchError(f"the logic or its closed loop does not load: {error}") from error
    return closed_loop, logic


def cold_start_codes(model, corner):
    """Band and trim that the logic sets in each cold start, read when boost first rises.

    The logic counts divided edges in a window whose phase the ring sets, so a count can differ by one from the
    floor that curve_count takes, and a band search near a tie can keep the other band.
    """
    closed_loop, logic = closed_loop_modules()
    picked = {}
    for n in N_VALUES:
        try:
            picked[n] = closed_loop.calibrated(logic.Logic(), model.Loop(corner, n=n), n, COLD_START_CYCLES)
        except logic.LogicError as error:
            raise BenchError(f"N = {n}: {error}") from error
        if picked[n] is None:
            raise BenchError(f"N = {n}: the logic never raised boost within {COLD_START_CYCLES} reference cycles")
    return picked


def cold_starts(model, corner):
    """Cycles from the start to the lock flag for each N, the logic closed around the model."""
    closed_loop, logic = closed_loop_modules()
    times = {}
    for n in N_VALUES:
        try:
            cycles = closed_loop.cold_start(logic.Logic(), model.Loop(corner, n=n), n, COLD_START_CYCLES)
        except logic.LogicError as error:
            raise BenchError(f"N = {n}: {error}") from error
        if cycles is None:
            raise BenchError(f"N = {n}: no lock flag within {COLD_START_CYCLES} reference cycles")
        times[n] = cycles * T_REF
        log(f"N = {n}: lock flag after {cycles} cycles, {times[n] * 1e6:.2f} us")
    return times


# Main

def corner_document(setup, command, taps, bands, pump, filter_values, lag, inputs=None):
    document = {
        "generated_by": command,
        "corner": setup.corner, "process": setup.process, "vdd": setup.vdd, "temp": setup.temp,
        "taps": taps,
        "bands": [{"band": entry["band"], "vctrl": entry["vctrl"], "freq_hz": entry["freq_hz"]} for entry in bands],
        "pump": pump,
        "filter": filter_values,
        "restart_lag_s": lag,
    }
    if inputs is not None:
        document["inputs"] = dict(inputs)
    return document


def written_inputs(setup):
    """Digests of the inputs of a corner file, after checking that the run reads exactly those inputs.

    The digest names the netlists of build/xschem, the header of benches/header.py and the limits file's corner,
    so a run that takes its netlist or header from signoff's variables cannot write a corner file.
    """
    expected = [ROOT / f"build/xschem/{cell}.spice" for cell in provenance.cells()] + [ROOT / "spice/divider.spice"]
    if sorted(setup.includes) != sorted(expected):
        raise BenchError("a corner file is written only from the netlists of build/xschem, not from "
                         + ", ".join(str(path) for path in setup.includes if path not in expected))
    if setup.header_text != corner_header(setup.corner):
        raise BenchError(f"{setup.header_path} is not the header of benches/header.py, run `make headers`")
    entry = provenance.corner_entry(setup.corner)
    run = {"process": setup.process, "vdd": setup.vdd, "temp": setup.temp}
    if any(entry.get(key) != value for key, value in run.items()):
        raise BenchError(f"the run's corner {run} is not the limits file's {setup.corner}: {entry}")
    return provenance.inputs(setup.corner)


def corner_text(document):
    """The corner file as JSON, with the generating command on its first line."""
    rest = {key: value for key, value in document.items() if key != "generated_by"}
    return "{" + f'"generated_by": {json.dumps(document["generated_by"])},' + json.dumps(rest, indent=1)[1:] + "\n"


def run_parallel(jobs, tasks):
    """Run (function, args) tasks on a pool of workers, keeping their order."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(function, *args) for function, args in tasks]
        return [future.result() for future in futures]


def cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def main(argv=None):
    parser = argparse.ArgumentParser(description="soncorepll block figures and model rows at one corner")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--write", metavar="PATH", help="write the corner figures to PATH and stop before the model")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once")
    args = parser.parse_args(argv)

    folder = Path(args.dir or ROOT / f"build/blocks/{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    command = " ".join(["python3 benches/blocks.py"] + (argv if argv is not None else sys.argv[1:]))
    started = time.time()

    try:
        setup = Setup(args.corner, folder)
        log(f"corner {setup.corner} ({setup.process}, {setup.vdd:g} V, {setup.temp:g} C), run folder {folder}")

        # Take the digests of the corner file's inputs before any run
        made_from = written_inputs(setup) if args.write else None
        if made_from:
            log(f"digests of {len(made_from)} inputs taken")

        # Simulate the bands, the pump and the filter
        tasks = [(ring_curve, (setup, band, setup.temp, setup.vdd, folder, VCTRL)) for band in BANDS]
        tasks.append((taps_and_filter, (setup, folder)))
        results = run_parallel(args.jobs, tasks)
        bands, (taps, filter_values) = results[:-1], results[-1]
        for entry in bands:
            log(f"band {entry['band']}: " + ", ".join(f"{v:.2f} V {f / 1e6:.1f}"
                                                      for v, f in zip(entry["vctrl"], entry["freq_hz"])) + " MHz")
        drift = max(entry["drift_pct"] for entry in bands)
        if drift > SETTLE_LIMIT_PCT:
            raise BenchError(f"a ring run was still moving by {drift:.2f} % at its end")
        log(f"taps {taps['vlow']:.4f}, {taps['vmid']:.4f}, {taps['vhigh']:.4f} V; R1 {filter_values['r1']:.0f} ohm, "
            f"C1 {filter_values['c1'] * 1e12:.2f} pF, C2 {filter_values['c2'] * 1e12:.3f} pF, "
            f"R1b {filter_values['r1b']:.0f} ohm")

        # Restart the divider at 1 GHz
        band, vctrl = nearest_band(bands, taps, 20 * F_REF)
        lag = restart_lag(setup, band, vctrl, folder)
        log(f"divider restart lag {lag * 1e9:.3f} ns in band {band} at {vctrl:.3f} V")

        # Print the band figures
        figures = band_figures(bands, taps)
        print(f"fmin_mhz = {figures['fmin_hz'] / 1e6:.2f}")
        print(f"fmax_mhz = {figures['fmax_hz'] / 1e6:.2f}")
        print(f"overlap_pct = {min(figures['overlaps']):.2f}")
        print(f"unreachable_n = {len(figures['unreachable'])}")
        for index, value in enumerate(figures["overlaps"]):
            print(f"overlap_band{index}_pct = {value:.2f}")
        print(f"settle_drift_pct = {drift:.3f}")
        print(f"restart_lag_ns = {lag * 1e9:.3f}")
        if figures["unreachable"]:
            log("unreachable N: " + ", ".join(str(n) for n in figures["unreachable"]))

        # Calibrate every N on the ring, then simulate the pump at each chosen code
        # The corner file that the logic bench reads holds every code, since a perturbed ring picks others.
        model = load_model()
        chosen = calibrations(model, model.Corner.from_dict(
            corner_document(setup, command, taps, bands, STAND_IN_PUMP, filter_values, lag)))
        codes = sorted({calibration.trim for calibration in chosen.values()})
        log(f"chosen trim codes {', '.join(map(str, codes))}")
        started_with = cold_start_codes(model, model.Corner.from_dict(
            corner_document(setup, command, taps, bands, STAND_IN_PUMP, filter_values, lag)))
        for n, (band, trim) in started_with.items():
            if (band, trim) != (chosen[n].band, chosen[n].trim):
                log(f"N = {n}: the cold start sets band {band}, trim {trim}, where the curves give band "
                    f"{chosen[n].band}, trim {chosen[n].trim}")
        extra = sorted({trim for _, trim in started_with.values()} - set(codes))
        if extra:
            codes = sorted(set(codes) | set(extra))
            log(f"trim codes that only a cold start sets: {', '.join(map(str, extra))}")
        pump = pump_currents(setup, folder, TRIMS if args.write else codes)
        pump["delivered"] = near_lock(setup, codes, pump, taps["vmid"], folder, args.jobs)
        document = corner_document(setup, command, taps, bands, pump, filter_values, lag)
        near = [(code, leg, fractions[leg]) for code, fractions in pump["delivered"].items() for leg in ("up", "dn")]
        boosted = [(code, leg, fractions[leg]) for code, fractions in pump["delivered"].items()
                   for leg in ("boost_up", "boost_dn")]
        least, most = min(near, key=lambda item: item[2]), max(near, key=lambda item: item[2])
        print(f"pump_near_min_pct = {100 * least[2]:.2f}")
        print(f"pump_near_max_pct = {100 * most[2]:.2f}")
        boost_least = min(boosted, key=lambda item: item[2])
        print(f"pump_boost_min_pct = {100 * boost_least[2]:.2f}")
        log(f"near lock the least delivery is {least[1]} at trim {least[0]}, the most {most[1]} at trim {most[0]}")
        log(f"boosted, net of the aligned pair, the least delivery is {boost_least[1]} at trim {boost_least[0]}")

        # Check that no input moved during the runs, then write the corner figures
        if made_from:
            moved = provenance.differences(made_from, provenance.inputs(setup.corner))
            if moved:
                raise BenchError("inputs changed during the run: " + ", ".join(moved))
            document = corner_document(setup, command, taps, bands, pump, filter_values, lag, made_from)
        target = Path(args.write) if args.write else folder / "corner.json"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(corner_text(document))
        log(f"wrote {target}")
        if args.write:
            return 0
        corner = model.Corner.load(target)
        for n, calibration in chosen.items():
            try:
                loop = model.loop_figures(corner, n, calibration)
            except Exception as error:  # noqa: BLE001
                raise BenchError(f"N = {n}: {error}") from error
            print(f"bw_mhz = {loop['bw_mhz']:.4f}")
            print(f"pm_deg = {loop['pm_deg']:.3f}")
            print(f"band_n{n} = {calibration.band}")
            print(f"trim_n{n} = {calibration.trim}")
            print(f"vlock_n{n} = {loop['vlock']:.4f}")
            log(f"N = {n}: band {calibration.band}, trim {calibration.trim}, bw {loop['bw_mhz']:.3f} MHz, "
                f"pm {loop['pm_deg']:.2f} deg at {loop['vlock']:.3f} V")

        # The loops that the logic's own cold starts set, where they differ, go into the same rows
        for n, (band, trim) in started_with.items():
            if (band, trim) == (chosen[n].band, chosen[n].trim):
                continue
            try:
                loop = model.loop_figures(corner, n, model.Calibration(band=band, trim=trim, n=n))
            except Exception as error:  # noqa: BLE001
                raise BenchError(f"N = {n}, as the cold start sets it: {error}") from error
            print(f"bw_mhz = {loop['bw_mhz']:.4f}")
            print(f"pm_deg = {loop['pm_deg']:.3f}")
            log(f"N = {n} as the cold start sets it: band {band}, trim {trim}, bw {loop['bw_mhz']:.3f} MHz, "
                f"pm {loop['pm_deg']:.2f} deg at {loop['vlock']:.3f} V")

        # Start cold with the logic closed around the model
        times = cold_starts(model, corner)
        print(f"lock_time_us = {max(times.values()) * 1e6:.3f}")

    except (BenchError, measure.MeasurementError, OSError, ValueError) as error:
        print(f"blocks: FAILED: {error}", flush=True)
        return 1
    finally:
        # Print the CPU time on every exit after a simulation, failures included
        log(f"{cpu_minutes():.2f} CPU minutes in ngspice, {(time.time() - started) / 60:.2f} minutes elapsed")
        if cpu_minutes() > 0:
            print(f"bench_cpu_min = {cpu_minutes():.2f}", flush=True)

    return 0


if __name__ == "__main__":
    sys.exit(main())
