#!/usr/bin/env python3
"""soncorepll closed-loop testbench"""

import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from soncorepll import measure  # noqa: E402

# Cell netlists: schematic and behavioural stand-in
CELLS = {
    "ref_buffer": ("build/xschem/ref_buffer.spice", "benches/behavioural/ref_buffer.spice"),
    "pfd": ("build/xschem/pfd.spice", "benches/behavioural/pfd.spice"),
    "charge_pump": ("build/xschem/charge_pump.spice", "benches/behavioural/charge_pump.spice"),
    "loop_filter": ("build/xschem/loop_filter.spice", "benches/behavioural/loop_filter.spice"),
    "ring_vco": ("build/xschem/ring_vco.spice", "benches/behavioural/ring_vco.spice"),
    "clock_buffer": ("build/xschem/clock_buffer.spice", "benches/behavioural/clock_buffer.spice"),
    "div23_cell": ("build/xschem/div23_cell.spice", "benches/behavioural/divider.spice"),
    "divider_control": ("build/xschem/divider_control.spice", "benches/behavioural/divider.spice"),
    "bias": ("build/xschem/bias.spice", "benches/behavioural/bias.spice"),
}
DIVIDER_CELLS = {"div23_cell", "divider_control"}
COMMON_STAND_IN = "benches/behavioural/common.spice"
DIVIDER = "spice/divider.spice"
CORE = "spice/soncorepll_core.spice"
SPICEINIT = ROOT / "benches/blocks/.spiceinit"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

CORNERS = {"tt": (1.8, 27), "ss": (1.71, 125), "ff": (1.89, -40)}
F_REF = 50e6
T_REF = 1 / F_REF
N = 20

# Sequence, in seconds
# The close waits 400 ns longer than the sequence needs, because the pump's bias lines take up to 374 ns
# after the supply ramp to come within 10 mV of their final values.
T_RAMP = 20e-9
T_SYNC = 500e-9
T_RELEASE = 545e-9
T_RESTART = 550e-9
T_SPLIT = 552e-9
T_CLOSE = 555e-9
T_FIRST = 570e-9
RING_WINDOW = (T_RELEASE - 60e-9, T_RELEASE)
EDGE = 0.2e-9
BOOST_CYCLES = 20
PHASE_ERROR = 2e-9
LOCK_CYCLES = 20
CYCLES = 125
FIRST_CHECK = 28
CHUNK_CYCLES = 4
LONG_CHUNK_CYCLES = 8
SETTLED_WANDER = 15e-12

# Time steps: 50 a VCO cycle while settling and judging, 200 over the optional fine stretch
STEP_SETTLE = 20e-12
STEP_FINE = 5e-12
STEP_RING = 12e-12

# Pulsed pump: one pulse or pair every 20 ns, single pulses 400 ps wide, boosted pairs led by each lead
PULSE_START = 5e-9
PULSE_SPACING = 20e-9
PULSE_WIDTH = 400e-12
PULSE_EDGE = 50e-12
PULSE_LEADS = [1e-9, 2e-9]

# Ring runs: each control voltage is held for one level and counted after it settles
RING_START = 16e-9
RING_SETTLE = 8e-9
RING_COUNT = 16e-9
PUMP_VCTRL = [0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15]
TAPS = {"low": "vlow", "mid": "vmid", "high": "vhigh"}


class BenchError(Exception):
    """A simulation or a measurement of the bench failed."""


def log(message):
    print(f"loop: {message}", flush=True)


# Netlist sources

def sources(corner, behavioural=()):
    """Model header and netlist includes, each cell from its schematic unless a stand-in is named."""
    header = os.environ.get("SIGNOFF_HEADER") or str(ROOT / f"build/header/{corner}.spice")
    behavioural = set(behavioural)
    if "divider" in behavioural:
        behavioural |= DIVIDER_CELLS
    listing = os.environ.get("SIGNOFF_NETLIST")

    includes = [str(ROOT / COMMON_STAND_IN)] if behavioural else []
    if listing and not behavioural:
        includes.append(listing)
    else:
        for cell, (schematic, stand_in) in CELLS.items():
            chosen = stand_in if cell in behavioural or (cell in DIVIDER_CELLS and behavioural & DIVIDER_CELLS) \
                else schematic
            if str(ROOT / chosen) not in includes:
                includes.append(str(ROOT / chosen))
    if not behavioural & DIVIDER_CELLS:
        includes.append(str(ROOT / DIVIDER))
    includes.append(str(ROOT / CORE))

    for path in [header] + includes:
        if not Path(path).is_file():
            raise BenchError(f"missing netlist {path}")
    return header, includes


def snapshot(includes, folder):
    """Copy the netlists, and the files that they include, so that every run of the bench reads the same ones."""
    target = folder / "netlists"
    target.mkdir(parents=True, exist_ok=True)
    copies = {}

    def copy(path):
        path = Path(path).resolve()
        if path not in copies:
            copies[path] = target / f"{len(copies):02d}_{path.name}"
            lines = []
            for line in path.read_text().splitlines():
                match = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?\s*$", line, re.I)
                if match and not Path(match.group(1)).is_absolute():
                    match = None
                lines.append(f'.include "{copy(match.group(1))}"' if match else line)
            copies[path].write_text("\n".join(lines) + "\n")
        return copies[path]

    return [str(copy(path)) for path in includes]


def drawn(cells):
    """True when every named cell comes from an extracted layout rather than its schematic."""
    listing = os.environ.get("SIGNOFF_NETLIST")
    if not listing:
        return False
    text = Path(listing).read_text()
    for cell in cells:
        lines = [line for line in text.splitlines() if line.startswith(".include") and f"/{cell}." in line]
        if not lines or any("/build/xschem/" in line for line in lines):
            return False
    return True


# Simulation runs

def run_ngspice(deck, folder, name):
    """Run one deck in its own folder and return its log and ngspice's statistics."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(SPICEINIT, folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode}), see {name}.log")
    for marker in ("aborted", "Timestep too small", "Error on line", "could not find a valid modelname",
                   "Unknown subckt", "unknown subckt", "singular matrix", "simulation(s) aborted",
                   "IC on non-existent node"):
        if marker in text:
            raise BenchError(f"ngspice stopped on {path}: {marker}, see {name}.log")

    # Report where the time went
    stats = statistics(text)
    stats["cpu_s"] = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    log(f"{name}: {stats['cpu_s']:.1f} s CPU, {stats.get('points', 0):.0f} time points, "
        f"{stats.get('iterations', 0):.0f} iterations, {stats.get('load_s', 0):.1f} s in device load")
    return text, stats


def statistics(text):
    """Pick the transient figures that 'rusage all' prints."""
    names = {"points": "Transient timepoints", "iterations": "Transient iterations",
             "rejected": "Rejected timepoints", "analysis_s": "Transient analysis time",
             "load_s": "Transient load time", "equations": "Circuit Equations"}
    stats = {}
    for key, label in names.items():
        match = re.search(rf"^{label}\s*=\s*(\S+)", text, re.M)
        if match:
            stats[key] = float(match.group(1))
    return stats


def read_values(text, names):
    """Pick 'name = value' lines that a deck printed."""
    values = {}
    for line in text.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                values[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                continue
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return values


# Deck pieces

def preamble(title, header, includes):
    lines = [title, f'.include "{header}"']
    lines += [f'.include "{path}"' for path in includes]
    lines.append(f'.include "{KIT_CELLS}"')
    return lines


def pwl(points, start=0.0):
    """PWL source text for (time, value) points, with time counted from start."""
    times = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points])
    later = times > start + 1e-15
    if not later.any():
        return f"dc {values[-1]:g}"
    body = [(0.0, float(np.interp(start, times, values)))]
    body += [(float(t) - start, float(v)) for t, v in zip(times[later], values[later])]
    return "pwl(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in body) + ")"


def ties():
    """Kit buffers that hold the static controls, one for each level."""
    return ["xtie_high vbench 0 0 vbench vbench tie_high sky130_fd_sc_hd__buf_2",
            "xtie_low 0 0 0 vbench vbench tie_low sky130_fd_sc_hd__buf_2"]


def tie(bit):
    return "tie_high" if bit else "tie_low"


def bits(value, width):
    return [tie((value >> bit) & 1) for bit in reversed(range(width))]


def reference_points(vdd, shift, stop):
    """50 MHz reference with 1 ns edges, moved by shift from the first compared edge on."""
    points = [(0.0, 0.0)]
    edge = 10e-9
    while edge < stop:
        rise = edge + (shift if edge >= T_FIRST - 1e-12 else 0.0)
        points += [(rise, 0.0), (rise + 1e-9, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + 1e-9, 0.0)]
        edge += T_REF
    return points


def reference_pwl(vdd, shift, stop, start=0.0):
    return pwl(reference_points(vdd, shift, stop), start)


def spine_load():
    """The spine's clock buffer behind 1 mm of met3."""
    return ["cwire_near clk_out 0 75f",
            "rwire clk_out spine_in sky130_fd_pr__res_generic_m3 W=0.3 L=1000",
            "cwire_far spine_in 0 75f",
            "xspine spine_in 0 0 vbench vbench spine sky130_fd_sc_hd__clkbuf_16",
            "cspine spine 0 50f"]


# Taps, filter and pump

def taps_deck(header, includes, vdd):
    """Ladder taps, and R1, C1, C2 and R1b from the filter's impedance at vmid."""
    lines = preamble("soncorepll taps and loop filter", header, includes)
    lines += [f"vdd vdd 0 {vdd}", f"vbench vbench 0 {vdd}"] + ties()
    lines += ["xbias vdd 0 tie_high ibias iref vlow vmid vhigh bias",
              "rload_ibias ibias 0 30k",
              "rload_iref iref 0 60k"]
    for name, boost in (("normal", 0), ("boosted", 1)):
        lines += [
            f"iac_{name} 0 vctrl_{name} dc 0 ac 1",
            f"rset_{name} vctrl_{name} vmid 1G",
            f"xfilter_{name} vdd 0 vctrl_{name} {tie(boost)} tie_low tie_low tie_low vlow vmid vhigh loop_filter",
        ]
    lines += [
        ".control",
        "op",
        "let vlow_v = v(vlow)",
        "let vmid_v = v(vmid)",
        "let vhigh_v = v(vhigh)",
        "print vlow_v vmid_v vhigh_v",

        # Fit at 1 MHz, not lower, because the off gates and the 1 Gohm shunt vctrl at 125 C
        "ac dec 1 1meg 100meg",
        "let omega = 2*pi*real(frequency)",
        "let top = length(omega) - 1",
        "let admittance = 1/v(vctrl_normal)",
        "let c2_f = imag(admittance[top])/omega[top]",
        "let branch = 1/(admittance[0] - j(omega[0]*c2_f))",
        "let r1_ohm = real(branch)",
        "let c1_f = -1/(omega[0]*imag(branch))",
        "let admittance = 1/v(vctrl_boosted)",
        "let c2_boost = imag(admittance[top])/omega[top]",
        "let branch = 1/(admittance[0] - j(omega[0]*c2_boost))",
        "let r1b_ohm = 1/(1/real(branch) - 1/r1_ohm)",
        "print r1_ohm c1_f c2_f r1b_ohm",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_taps(header, includes, vdd, folder):
    text, _ = run_ngspice(taps_deck(header, includes, vdd), folder / "taps", "taps")
    values = read_values(text, ["vlow_v", "vmid_v", "vhigh_v", "r1_ohm", "c1_f", "c2_f", "r1b_ohm"])
    taps = {"vlow": values["vlow_v"], "vmid": values["vmid_v"], "vhigh": values["vhigh_v"]}
    passives = {"r1": values["r1_ohm"], "c1": values["c1_f"], "c2": values["c2_f"], "r1b": values["r1b_ohm"]}
    return taps, passives


def pump_deck(header, includes, vdd, trim):
    """Pump output current against vctrl at one trim, normal and boosted, each pump with its own bias cell."""
    lines = preamble(f"soncorepll pump at trim {trim}", header, includes)
    lines += [f"vdd vdd 0 {vdd}", f"vbench vbench 0 {vdd}"] + ties()
    lines.append("vsweep sweep 0 0.85")
    trim_bits = " ".join(bits(trim, 5))
    for name, up, boost in (("up", 1, 0), ("dn", 0, 0), ("boost_up", 1, 1), ("boost_dn", 0, 1)):
        lines += [
            f"xbias_{name} vdd 0 tie_high ibias_{name} iref_{name} vlow_{name} vmid_{name} vhigh_{name} bias",
            f"rload_{name} ibias_{name} 0 30k",
            f"xpump_{name} vdd 0 iref_{name} {tie(up)} {tie(not up)} {tie(not up)} {tie(up)} {trim_bits} "
            f"{tie(boost)} tie_high out_{name} charge_pump",
            f"eout_{name} out_{name} 0 sweep 0 1",
        ]
    step = PUMP_VCTRL[1] - PUMP_VCTRL[0]
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=12",
        f"dc vsweep {PUMP_VCTRL[0]} {PUMP_VCTRL[-1] + step / 10:.4f} {step:.4f}",
        "let up_a = abs(i(eout_up))",
        "let dn_a = abs(i(eout_dn))",
        "let boost_up_a = abs(i(eout_boost_up))",
        "let boost_dn_a = abs(i(eout_boost_dn))",
        "wrdata pump.txt up_a dn_a boost_up_a boost_dn_a",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_pump(header, includes, vdd, trim, folder):
    run_ngspice(pump_deck(header, includes, vdd, trim), folder / "pump", "pump")
    table = measure.read_waveforms(folder / "pump/pump.txt")
    names = ["up_a", "dn_a", "boost_up_a", "boost_dn_a"]
    missing = [name for name in names if name not in table]
    if missing:
        raise BenchError(f"pump.txt has no {', '.join(missing)}")
    vctrl = table[next(iter(table))]
    if vctrl.size != len(PUMP_VCTRL) or not np.allclose(vctrl, PUMP_VCTRL, atol=1e-6):
        raise BenchError(f"pump.txt holds vctrl {vctrl.tolist()}, {PUMP_VCTRL} expected")
    return {
        "vctrl": vctrl.tolist(), "trim": [trim],
        "up_a": [table["up_a"].tolist()], "dn_a": [table["dn_a"].tolist()],
        "boost_up_a": [(table["boost_up_a"] - table["up_a"]).tolist()],
        "boost_dn_a": [(table["boost_dn_a"] - table["dn_a"]).tolist()],
    }


def pulse_points(vdd, pulses, stop):
    """PWL points for pulses given as (start, width) at half swing, with PULSE_EDGE edges."""
    points = [(0.0, 0.0)]
    for start, width in sorted(pulses):
        points += [(start - PULSE_EDGE / 2, 0.0), (start + PULSE_EDGE / 2, vdd),
                   (start + width - PULSE_EDGE / 2, vdd), (start + width + PULSE_EDGE / 2, 0.0)]
    points.append((stop + PULSE_SPACING, 0.0))
    return points


def pulse_schedule():
    """UP and DN pulses of the normal and the boosted pump, and the slots that each charge is taken over."""
    slots = [PULSE_START + index * PULSE_SPACING for index in range(2 * len(PULSE_LEADS))]
    normal = {"up": [(slots[0], PULSE_WIDTH)], "dn": [(slots[1], PULSE_WIDTH)]}
    boosted = {"up": [], "dn": []}
    for index, lead in enumerate(PULSE_LEADS):
        for leading, lagging, slot in (("up", "dn", slots[index]), ("dn", "up", slots[len(PULSE_LEADS) + index])):
            boosted[leading].append((slot, lead + PULSE_WIDTH))
            boosted[lagging].append((slot + lead, PULSE_WIDTH))
    return normal, boosted, slots, slots[-1] + PULSE_SPACING


def pulse_deck(header, includes, vdd, trim, vmid):
    """A normal and a boosted pump, each with its own bias cell and loop filter, pulsed through kit buffers."""
    normal, boosted, _, stop = pulse_schedule()
    lines = preamble(f"soncorepll pump pulses at trim {trim}", header, includes)
    lines += [f"vdd vdd 0 {vdd}", f"vbench vbench 0 {vdd}"] + ties()
    trim_bits = " ".join(bits(trim, 5))
    for name, boost, pulses in (("normal", 0, normal), ("boosted", 1, boosted)):
        for leg in ("up", "dn"):
            points = pulse_points(vdd, pulses[leg], stop)
            inverse = [(time_, vdd - value) for time_, value in points]
            lines += [f"v{leg}_{name} {leg}_{name}_src 0 {pwl(points)}",
                      f"v{leg}b_{name} {leg}b_{name}_src 0 {pwl(inverse)}",
                      f"x{leg}_{name} {leg}_{name}_src 0 0 vbench vbench {leg}_{name} sky130_fd_sc_hd__buf_2",
                      f"x{leg}b_{name} {leg}b_{name}_src 0 0 vbench vbench {leg}b_{name} sky130_fd_sc_hd__buf_2"]
        lines += [
            f"xbias_{name} vdd 0 tie_high ibias_{name} iref_{name} vlow_{name} vmid_{name} vhigh_{name} bias",
            f"rload_{name} ibias_{name} 0 30k",
            f"xpump_{name} vdd 0 iref_{name} up_{name} upb_{name} dn_{name} dnb_{name} {trim_bits} "
            f"{tie(boost)} tie_high out_{name} charge_pump",
            f"vmeter_{name} out_{name} vctrl_{name} 0",
            f"xfilter_{name} vdd 0 vctrl_{name} {tie(boost)} tie_low tie_low tie_low vlow_{name} vmid_{name} "
            f"vhigh_{name} loop_filter",
            f"cw_out_{name} out_{name} 0 10f",
        ]

    # Start both filters at vmid, since the operating point leaves vctrl floating
    lines.append(" ".join([".ic"] + [f"v(vctrl_{name})={vmid:.4f} v(xfilter_{name}.plate)={vmid:.4f}"
                                     for name in ("normal", "boosted")]))
    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        "option method=trap klu",
        "save i(vmeter_normal) i(vmeter_boosted) v(vctrl_normal) v(vmid_normal) v(vctrl_boosted)",
        # Stop half a step off the grid, to avoid a last step of a few zs that ngspice rejects
        f"tran 10p {stop + 5e-12:.6e} 0 10p",
        "wrdata pulses.txt i(vmeter_normal) i(vmeter_boosted) v(vctrl_normal) v(vmid_normal) v(vctrl_boosted)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure_delivered(header, includes, vdd, trim, pump, vmid, folder):
    """Charge of each pulse into the filter over the static current times the pulse or lead width."""
    run_ngspice(pulse_deck(header, includes, vdd, trim, vmid), folder / "pulses", "pulses")
    waves = measure.read_waveforms(folder / "pulses/pulses.txt")
    time_ = waves["time"]
    _, _, slots, _ = pulse_schedule()

    def charge(name, slot):
        current = waves[f"i(vmeter_{name})"]
        quiet = (time_ > slot - 3e-9) & (time_ < slot - 1e-9)
        inside = (time_ >= slot - 1e-9) & (time_ <= slot + PULSE_SPACING - 3e-9)
        return np.trapezoid(current[inside] - current[quiet].mean(), time_[inside])

    # Take the static currents at vmid
    static = {key: float(np.interp(vmid, pump["vctrl"], pump[f"{key}_a"][0])) for key in
              ("up", "dn", "boost_up", "boost_dn")}
    boosted_up = static["up"] + static["boost_up"]
    boosted_dn = static["dn"] + static["boost_dn"]

    delivered = {"up": charge("normal", slots[0]) / (static["up"] * PULSE_WIDTH),
                 "dn": -charge("normal", slots[1]) / (static["dn"] * PULSE_WIDTH)}
    count = len(PULSE_LEADS)
    delivered["boost_up"] = float(np.mean([charge("boosted", slots[index]) / (boosted_up * lead)
                                           for index, lead in enumerate(PULSE_LEADS)]))
    delivered["boost_dn"] = float(np.mean([-charge("boosted", slots[count + index]) / (boosted_dn * lead)
                                           for index, lead in enumerate(PULSE_LEADS)]))
    return {key: float(value) for key, value in delivered.items()}


# Ring

def ring_schedule(levels):
    """vctrl points, the counting window of each level, and the end of the run."""
    points, windows = [(0.0, levels[0])], [(RING_START, RING_START + RING_COUNT)]
    for index, level in enumerate(levels[1:]):
        begin = RING_START + RING_COUNT + index * (RING_SETTLE + RING_COUNT)
        points += [(begin, levels[index]), (begin + EDGE, level)]
        windows.append((begin + RING_SETTLE, begin + RING_SETTLE + RING_COUNT))
    return points, windows, windows[-1][1] + 1e-9


def ring_deck(header, includes, vdd, band, levels):
    """The ring at one band, loaded by the clock buffer and the divider, with vctrl held at each level."""
    points, _, stop = ring_schedule(levels)
    lines = preamble(f"soncorepll ring at band {band}", header, includes)
    lines += [f"vdd vdd 0 {vdd}", f"vbench vbench 0 {vdd}"] + ties()
    lines += [
        "xbias vdd 0 tie_high ibias iref vlow vmid vhigh bias",
        "rload_iref iref 0 60k",

        # vctrl from the bench through 1 kohm and the filter's C2
        f"vctrl_src ctrl_src 0 {pwl(points)}",
        "rctrl ctrl_src vctrl 1k",
        "cctrl vctrl 0 1.52p",
        f"xvco vdd 0 vctrl ibias {' '.join(bits(band, 3))} tie_high vco_out ring_vco",
        "xclock vdd 0 vco_out tie_high tie_high clk_out div_in clock_buffer",
        f"xdivider vdd 0 div_in {' '.join(bits(N, 5))} tie_low ref_clk div_clk divider",
        f"vref ref_src 0 {reference_pwl(vdd, 0.0, stop + T_REF)}",
        "xref_clk ref_src 0 0 vbench vbench ref_clk sky130_fd_sc_hd__buf_2",
        "cw_vco_out vco_out 0 3f",
        "cw_div_in div_in 0 5f",
        "cw_div_clk div_clk 0 15f",
        "cw_ibias ibias 0 10f",
    ] + spine_load()
    lines += [
        ".ic v(xvco.ring1)=0",
        ".control",
        "option method=trap klu",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        "save v(div_in) v(div_clk)",
        f"tran {STEP_RING:g} {stop:.6e} 0 {STEP_RING:g}",
        "wrdata ring.txt v(div_in) v(div_clk)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_frequencies(waves, vdd, windows):
    """Ring frequency in each window, and whether the divider was seen to divide by N."""
    time_ = waves["time"]
    ring = measure.edges(time_, waves["v(div_in)"], vdd / 2)
    divided = measure.edges(time_, waves["v(div_clk)"], vdd / 2)

    # Check the division after the divider's first edge, which comes from its start-up state
    clean = divided[1:]
    checked = max(0, clean.size - 1)
    if checked:
        between = np.count_nonzero((ring > clean[0]) & (ring <= clean[-1]))
        if between != N * (clean.size - 1):
            raise BenchError(f"{between} ring edges in {clean.size - 1} divided periods, N = {N}")
    frequencies = []
    for start, stop in windows:
        inside = ring[(ring >= start) & (ring <= stop)]
        if inside.size < 5:
            raise BenchError(f"{inside.size} ring edges between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    return frequencies, checked


class RingCounts:
    """Divided-edge counts of the calibration, backed by ring runs that are each made once."""

    def __init__(self, run, taps):
        self.run = run
        self.taps = taps
        self.frequency = {}
        self.curves = {}

    def levels(self):
        low, mid, high = (self.taps[name] for name in ("vlow", "vmid", "vhigh"))
        return [low, (low + mid) / 2, mid, (mid + high) / 2, high]

    def __call__(self, band, tap, cycles):
        if tap not in TAPS:
            raise BenchError(f"unknown tap {tap!r}")
        if (band, tap) not in self.frequency:
            if tap == "mid":
                self.frequency[band, tap] = self.run(band, [self.taps["vmid"]])[0]
            else:
                # Run the whole curve once, since the trim asks for both ends and the model for the points between
                levels = self.levels()
                frequencies = self.run(band, levels)
                self.curves[band] = (levels, frequencies)
                self.frequency[band, "low"] = frequencies[0]
                self.frequency[band, "high"] = frequencies[-1]
                self.frequency.setdefault((band, "mid"), frequencies[2])
        return int(math.floor(self.frequency[band, tap] * cycles * T_REF / N + 1e-9))


def load_model():
    try:
        from soncorepll import model
    except ImportError as error:
        raise BenchError(f"soncorepll.model is not available: {error}") from error
    return model


def calibrate(header, includes, vdd, taps, folder):
    """Band and trim from the calibration rule, counted on the bench's own ring runs."""
    model = load_model()

    def run(band, levels):
        name = f"ring_band{band}_" + ("mid" if len(levels) == 1 else "curve")
        text, _ = run_ngspice(ring_deck(header, includes, vdd, band, levels), folder / name, "ring")
        _, windows, _ = ring_schedule(levels)
        frequencies, checked = ring_frequencies(measure.read_waveforms(folder / name / "ring.txt"), vdd, windows)
        log(f"band {band}: " + ", ".join(f"{frequency / 1e6:.1f} MHz at {level:.3f} V"
                                          for level, frequency in zip(levels, frequencies))
            + f", division by {N} seen over {checked} periods")
        if len(levels) > 1 and not checked:
            raise BenchError(f"no whole divided period in the curve run of band {band}")
        return frequencies

    counts = RingCounts(run, taps)
    result = model.calibrate(counts, N)
    for band, tap, cycles, count in result.steps:
        log(f"count band {band} at {tap}, {cycles} cycles: {count}")
    if result.fail is not None:
        raise BenchError(f"calibration failed: {result.fail}")
    if result.band not in counts.curves:
        counts(result.band, "low", 128)
    return result, counts


# Closed loop

def loop_deck(header, includes, vdd, setup, shift, start, stop, step, closed, state=None, save_state=False):
    """The whole core from start to stop, either from the supply ramp or from a saved state."""
    lines = preamble(f"soncorepll closed loop at N = {N}", header, includes)
    t_boost_off = T_CLOSE + setup['boost_cycles'] * T_REF
    supply = [(0.0, 0.0), (T_RAMP, vdd)]
    lines += [f"vdd vdd 0 {pwl(supply, start)}", f"vbench vbench 0 {pwl(supply, start)}"] + ties()

    # Reference through 50 ohm and a pad estimate
    lines += [f"vref ref_src 0 {reference_pwl(vdd, shift, stop + T_REF, start)}",
              "rref ref_src ref_in 50",
              "cpad ref_in 0 200f"]

    # Sequenced controls through kit buffers
    high = [(0.0, vdd)]
    sequence = {
        "preset_mid": high + [(T_RELEASE, vdd), (T_RELEASE + EDGE, 0.0)],
        # Let the divider run before the restart, so that it stops in a known state
        "sync": [(0.0, 0.0), (T_SYNC, 0.0), (T_SYNC + EDGE, vdd), (T_RELEASE, vdd), (T_RELEASE + EDGE, 0.0)],
        "hold": high + [(T_CLOSE, vdd), (T_CLOSE + EDGE, 0.0)] if closed else high,
        "boost": high + [(t_boost_off, vdd), (t_boost_off + EDGE, 0.0)],
    }
    for name, points in sequence.items():
        lines += [f"v{name} {name}_src 0 {pwl(points, start)}",
                  f"x{name} {name}_src 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2"]

    # Core and its loads
    controls = bits(N, 5) + bits(setup["band"], 3) + bits(setup["trim"], 5)
    lines += [
        "xcore vdd 0 ref_in clk_out ref_clk div_clk late " + " ".join(controls),
        "+ boost tie_low preset_mid tie_low hold sync tie_high tie_high soncorepll_core",
        "cref_clk ref_clk 0 20f",
        "clate late 0 5f",
    ] + spine_load()

    if state is None:
        # Start from a supply ramp, since the operating point of the whole loop does not converge at ff
        lines.append(f".ic v(xcore.vctrl)={setup['vmid']:.4f} v(xcore.xfilter.plate)={setup['vmid']:.4f} "
                     "v(xcore.xvco.ring1)=0")
        mode = " uic"
    else:
        # Hold every node at its saved voltage for the operating point, which then solves the device nodes
        lines.append(f'.include "{state}"')
        mode = ""
    lines += [
        ".control",
        "set numdgt=15",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap klu",
        "save v(xcore.ref_pfd) v(div_clk) v(clk_out) v(xcore.vctrl) i(vdd)",
        f"tran {step:g} {stop - start:.9e} 0 {step:g}{mode}",
        "wrdata wave.txt v(xcore.ref_pfd) v(div_clk) v(clk_out) v(xcore.vctrl) i(vdd)",
    ]
    if save_state:
        lines.append("wrnodev state.ic")
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def join_waves(parts):
    """One record from runs that each continue the last, given as (start, waves)."""
    joined = {}
    last = -math.inf
    for start, waves in parts:
        time_ = waves["time"] + start
        keep = time_ > last + 1e-16
        for name, values in waves.items():
            values = time_ if name == "time" else values
            joined.setdefault(name, []).append(values[keep])
        last = time_[keep][-1]
    return {name: np.concatenate(values) for name, values in joined.items()}


def write_waves(path, waves):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    lines = [" ".join(f"{name:<22}" for name in names)]
    lines += [" ".join(f"{value: .15e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def initial_error(waves, vdd):
    """Phase error of the first compared edge pair."""
    time_ = waves["time"]
    ref = measure.edges(time_, waves["v(xcore.ref_pfd)"], vdd / 2)
    fb = measure.edges(time_, waves["v(div_clk)"], vdd / 2)
    fb_first = fb[fb > T_CLOSE]
    if fb_first.size == 0:
        raise BenchError("no divided edge after the loop closes")
    nearest = ref[abs(ref - fb_first[0]).argmin()]
    if abs(nearest - (T_FIRST + 0.5e-9)) > T_REF / 2:
        raise BenchError(f"first divided edge at {fb_first[0] * 1e9:.2f} ns is not near the reference edge "
                         f"at {T_FIRST * 1e9:.0f} ns")
    return fb_first[0] - nearest


def reference_shift(natural):
    """Reference move that keeps the restart's own error, or raises it to PHASE_ERROR with the same sign."""
    if abs(natural) >= PHASE_ERROR:
        return 0.0
    return natural - math.copysign(PHASE_ERROR, natural if natural != 0 else 1.0)


def lock_run(header, includes, vdd, setup, max_cycles, fine_cycles, folder):
    """Supply ramp to just before the loop closes, the open restart, settling, and the optional fine stretch."""
    stats = []

    # Ramp, bias settling, preset and restart, saved before hold falls
    _, run = run_ngspice(loop_deck(header, includes, vdd, setup, 0.0, 0.0, T_SPLIT, STEP_SETTLE, True,
                                   save_state=True), folder / "start", "loop")
    stats.append(run)
    start_state = folder / "start/state.ic"
    parts = [(0.0, measure.read_waveforms(folder / "start/wave.txt"))]
    held_rate = held_ring(parts[0][1], vdd)

    # Measure the restart's own first error with the loop held open
    _, run = run_ngspice(loop_deck(header, includes, vdd, setup, 0.0, T_SPLIT, T_FIRST + 10e-9, STEP_SETTLE,
                                   False, state=start_state), folder / "open", "loop")
    stats.append(run)
    natural = initial_error(join_waves(parts + [(T_SPLIT, measure.read_waveforms(folder / "open/wave.txt"))]),
                            vdd)
    shift = reference_shift(natural)
    log(f"restart's own first error {natural * 1e12:.0f} ps, reference moved by {shift * 1e12:.0f} ps")

    # Close the loop in boost and settle, a chunk at a time, until the last 20 cycles pass the lock test
    cycles = min(max_cycles, setup["boost_cycles"] + FIRST_CHECK)
    state, begin, chunk = start_state, T_SPLIT, 0
    while True:
        settled_stop = T_FIRST + (cycles - 1) * T_REF + shift + 5e-9
        name = f"settle{chunk}"
        _, run = run_ngspice(loop_deck(header, includes, vdd, setup, shift, begin, settled_stop, STEP_SETTLE,
                                       True, state=state, save_state=True), folder / name, "loop")
        stats.append(run)
        parts.append((begin, measure.read_waveforms(folder / name / "wave.txt")))
        settled, drift, state_text = settle_check(join_waves(parts), vdd)
        log(f"{cycles} cycles at 20 ps: {state_text}")
        if settled or cycles >= max_cycles:
            break
        state, begin, chunk = folder / name / "state.ic", settled_stop, chunk + 1

        # Take longer chunks while the error is still far from settled
        step = LONG_CHUNK_CYCLES if drift > 2 * SETTLED_WANDER else CHUNK_CYCLES
        cycles = min(max_cycles, cycles + step)

    # Optionally settle again at the finer step and measure the last cycles there
    fine_from = None
    if fine_cycles:
        fine_from = settled_stop
        stop = fine_from + fine_cycles * T_REF
        _, run = run_ngspice(loop_deck(header, includes, vdd, setup, shift, fine_from, stop, STEP_FINE, True,
                                       state=folder / name / "state.ic"), folder / "fine", "loop")
        stats.append(run)
        parts.append((fine_from, measure.read_waveforms(folder / "fine/wave.txt")))

    waves = join_waves(parts)
    write_waves(folder / "loop.txt", waves)
    return waves, natural, shift, settled_stop, fine_from, cycles, held_rate, stats


def held_ring(waves, vdd):
    """Ring frequency on clk_out and the mean vctrl over the last 60 ns that the preset holds vctrl."""
    time_ = waves["time"]
    start, stop = RING_WINDOW
    out = measure.edges(time_, waves["v(clk_out)"], vdd / 2)
    inside = out[(out >= start) & (out <= stop)]
    if inside.size < 5:
        raise BenchError(f"{inside.size} clk_out edges between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    frequency = (inside.size - 1) / (inside[-1] - inside[0])
    window = (time_ >= inside[0]) & (time_ <= inside[-1])
    span = time_[window][-1] - time_[window][0]
    vctrl = float(np.trapezoid(waves["v(xcore.vctrl)"][window], time_[window]) / span)
    return frequency, vctrl


def ring_scale(counts, band, frequency, vctrl):
    """Held ring frequency over the band curve's at the same vctrl."""
    levels, frequencies = counts.curves[band]
    return frequency / float(np.interp(vctrl, levels, frequencies))


def settle_check(waves, vdd):
    """Lock test over the last 20 reference cycles, with a tighter drift limit than the judged one."""
    time_ = waves["time"]
    ref = measure.edges(time_, waves["v(xcore.ref_pfd)"], vdd / 2)
    fb = measure.edges(time_, waves["v(div_clk)"], vdd / 2)
    ref = ref[ref < time_[-1] - 1e-9]
    try:
        state = measure.lock_state(ref, fb, cycles=LOCK_CYCLES, wander=SETTLED_WANDER)
    except measure.MeasurementError as error:
        return False, math.inf, str(error)
    text = (f"{state['count']} divided edges, worst {state['worst'] * 1e12:.0f} ps, "
            f"drift {state['drift'] * 1e12:.1f} ps")
    return state["locked"], state["drift"], text


def steps_per_cycle(time_, period, start, stop):
    """Least number of time steps in one VCO period between start and stop."""
    inside = time_[(time_ >= start) & (time_ <= stop)]
    return period / np.max(np.diff(inside))


def loop_figures(waves, vdd, judged_stop):
    """Lock, phase error, TIE, spur and power over the last 20 reference cycles before judged_stop."""
    time_ = waves["time"]
    ref = measure.edges(time_, waves["v(xcore.ref_pfd)"], vdd / 2)
    fb = measure.edges(time_, waves["v(div_clk)"], vdd / 2)
    out = measure.edges(time_, waves["v(clk_out)"], vdd / 2)
    period = T_REF / N

    # Judge the last 20 cycles
    ref = ref[ref < judged_stop - 1e-9]
    state = measure.lock_state(ref, fb, cycles=LOCK_CYCLES)
    start, stop = ref[-LOCK_CYCLES - 1], ref[-1]
    judged_out = out[(out >= start) & (out < stop)]
    error = measure.static_phase_error(ref, fb[fb < stop + T_REF / 2], LOCK_CYCLES)
    return {
        "locked": int(state["locked"]),
        "lock_count": state["count"],
        "lock_worst_ps": state["worst"] * 1e12,
        "lock_drift_ps": state["drift"] * 1e12,
        "spe_ps": abs(error) * 1e12,
        "spe_signed_ps": error * 1e12,
        "tie_pp_ps": measure.tie_peak_to_peak(judged_out, period) * 1e12,
        "spur_dbc": measure.spur_dbc(judged_out, period, F_REF),
        "power_mw": measure.supply_power(time_, waves["i(vdd)"], vdd, start, stop) * 1e3,
        "out_edges": judged_out.size,
        "judged_steps_per_cycle": steps_per_cycle(time_, period, start, stop),
    }


def transistor_errors(waves, vdd):
    """Phase error of every reference cycle from the first compared edge on."""
    time_ = waves["time"]
    ref = measure.edges(time_, waves["v(xcore.ref_pfd)"], vdd / 2)
    fb = measure.edges(time_, waves["v(div_clk)"], vdd / 2)
    indices, errors = measure.paired_errors(ref, fb)
    first = int(np.argmin(np.abs(ref - T_FIRST - 1e-9)))
    wanted = np.arange(first, ref.size)
    found = dict(zip(indices.tolist(), errors.tolist()))
    missing = [int(index) for index in wanted if index not in found]
    if missing:
        raise BenchError(f"{len(missing)} reference edges after the close have no divided edge")
    return np.array([found[int(index)] for index in wanted])


# Model agreement

def model_corner(model, corner, vdd, temp, taps, passives, pump, counts, band, restart_lag):
    """The model's corner from the bench's own figures, holding the one band that the loop runs in."""
    levels, frequencies = counts.curves[band]
    return model.Corner(corner, vdd, taps, {band: (levels, frequencies)}, pump, passives,
                        restart_lag_s=restart_lag, process=os.environ.get("SIGNOFF_PROCESS", corner), temp=temp,
                        generated_by=f"python3 benches/loop.py --corner {corner}")


def model_errors(model, corner, setup, vctrl0, phase0, cycles, scale=1.0):
    """Phase error of the model for each reference cycle of the same sequence."""
    errors = model.acquisition(corner, setup["band"], setup["trim"], n=N, phase_error_s=phase0, vctrl0=vctrl0,
                               boost_cycles=setup["boost_cycles"], cycles=cycles, ring_scale=scale)
    return np.asarray(errors, dtype=float)


def vctrl_at(waves, when):
    return float(np.interp(when, waves["time"], waves["v(xcore.vctrl)"]))


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description="soncorepll closed loop at N = 20")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--behavioural", default="", help="comma-separated cells to replace by stand-ins")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cycles", type=int, default=CYCLES, help="most compared reference cycles after the close")
    parser.add_argument("--boost-cycles", type=int, default=BOOST_CYCLES, help="boosted cycles after the close")
    parser.add_argument("--fine-cycles", type=int, default=0,
                        help=f"cycles at 5 ps after settling, the last {LOCK_CYCLES} of them judged")
    args = parser.parse_args()
    behavioural = [cell for cell in args.behavioural.split(",") if cell]
    unknown = set(behavioural) - set(CELLS) - {"divider"}
    if unknown:
        raise SystemExit(f"loop: unknown cells {', '.join(sorted(unknown))}")
    if args.cycles < args.boost_cycles + LOCK_CYCLES or 0 < args.fine_cycles < LOCK_CYCLES:
        raise SystemExit(f"loop: --cycles must cover the boosted and {LOCK_CYCLES} judged cycles, "
                         f"and --fine-cycles be 0 or at least {LOCK_CYCLES}")

    folder = Path(args.dir or ROOT / f"build/loop/{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd_nominal, temp_nominal = CORNERS.get(args.corner, CORNERS["tt"])
    vdd = float(os.environ.get("SIGNOFF_VDD") or vdd_nominal)
    temp = float(os.environ.get("SIGNOFF_TEMP") or temp_nominal)
    cpu_start = cpu_seconds()
    wall_start = time.time()

    try:
        header, includes = sources(args.corner, behavioural)

        # Copy the netlists first, because a run that continues another must see the same nodes
        includes = snapshot(includes, folder)
        log(f"corner {args.corner}, vdd {vdd} V, {temp:g} C, stand-ins: {', '.join(behavioural) or 'none'}")

        # Measure the taps and the filter, calibrate on the ring, then measure the pump at the trim
        taps, passives = measure_taps(header, includes, vdd, folder)
        result, counts = calibrate(header, includes, vdd, taps, folder)
        pump = measure_pump(header, includes, vdd, result.trim, folder)
        pump["delivered"] = measure_delivered(header, includes, vdd, result.trim, pump, taps["vmid"], folder)
        setup = {"band": result.band, "trim": result.trim, "vmid": taps["vmid"], "boost_cycles": args.boost_cycles}
        levels, frequencies = counts.curves[result.band]
        gain = (frequencies[-1] - frequencies[0]) / (levels[-1] - levels[0])
        figures = {
            "band": result.band, "trim": result.trim, "count_low": result.c1, "count_high": result.c2,
            "ring_gain_mhz_v": gain / 1e6,
            "f_vlow_mhz": frequencies[0] / 1e6, "f_vmid_mhz": frequencies[2] / 1e6,
            "f_vhigh_mhz": frequencies[-1] / 1e6,
            "icp_up_ua": float(np.interp(taps["vmid"], pump["vctrl"], pump["up_a"][0])) * 1e6,
            "icp_dn_ua": float(np.interp(taps["vmid"], pump["vctrl"], pump["dn_a"][0])) * 1e6,
            "boost_up_ua": float(np.interp(taps["vmid"], pump["vctrl"], pump["boost_up_a"][0])) * 1e6,
            "boost_dn_ua": float(np.interp(taps["vmid"], pump["vctrl"], pump["boost_dn_a"][0])) * 1e6,
            "r1_kohm": passives["r1"] / 1e3, "c1_pf": passives["c1"] * 1e12, "c2_pf": passives["c2"] * 1e12,
            "r1b_kohm": passives["r1b"] / 1e3,
            "vmid_v": taps["vmid"],
        }
        figures.update({f"delivered_{key}": value for key, value in pump["delivered"].items()})
        for name, value in figures.items():
            print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}", flush=True)

        # Run the sequence on transistors
        lock_start = cpu_seconds()
        waves, natural, shift, settled_stop, fine_from, cycles, (held_frequency, held_vctrl), stats = lock_run(
            header, includes, vdd, setup, args.cycles, args.fine_cycles, folder)
        lock_cpu = cpu_seconds() - lock_start
        scale = ring_scale(counts, result.band, held_frequency, held_vctrl)
        print(f"held_ring_mhz = {held_frequency / 1e6:.6g}")
        print(f"held_vctrl_v = {held_vctrl:.6g}")
        print(f"ring_scale = {scale:.6g}")
        initial = initial_error(waves, vdd)
        print(f"restart_error_ps = {natural * 1e12:.1f}")
        print(f"initial_error_ps = {initial * 1e12:.1f}")
        print(f"cycles = {cycles}")
        figures = loop_figures(waves, vdd, waves["time"][-1] if fine_from else settled_stop)
        log(f"lock, phase error, TIE, spur and power are judged over the last {LOCK_CYCLES} cycles, "
            f"run at {figures['judged_steps_per_cycle']:.0f} time steps a VCO cycle")

        # The spur row is judged with the drawn PFD and pump only
        schematic_spur = figures.pop("spur_dbc")
        print(f"spur_schematic_dbc = {schematic_spur:.4g}")
        if drawn(["pfd", "charge_pump"]):
            figures["spur_dbc"] = schematic_spur
        else:
            log("no spur_dbc: the pfd and charge_pump netlists are schematics, not extracted layouts")
        for name, value in figures.items():
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}", flush=True)
        print(f"lock_cpu_min = {lock_cpu / 60:.2f}", flush=True)
        points = sum(run.get("points", 0) for run in stats)
        log(f"lock run: {points:.0f} time points, {sum(run['cpu_s'] for run in stats) / 60:.2f} min of ngspice")

        # Compare the model's response to the same sequence
        tran = transistor_errors(waves, vdd)
        model = load_model()
        corner = model_corner(model, args.corner, vdd, temp, taps, passives, pump, counts, result.band, natural)
        (folder / "corner.json").write_text(json.dumps(corner.to_dict(), indent=1) + "\n")
        vctrl0 = vctrl_at(waves, T_FIRST - 1e-9)
        modelled = model_errors(model, corner, setup, vctrl0, initial, tran.size, scale)
        np.savetxt(folder / "step_response.txt", np.column_stack([tran, modelled]), header="tran_s model_s")
        log(f"model from vctrl {vctrl0:.4f} V and a first error of {initial * 1e12:.0f} ps over {tran.size} cycles")
        agreement = measure.step_error_pct(modelled, tran)
        print(f"step_error_pct = {agreement:.4g}", flush=True)
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"loop: FAILED: {error}", flush=True)
        return 1

    print(f"bench_cpu_min = {(cpu_seconds() - cpu_start) / 60:.2f}")
    log(f"wall time {(time.time() - wall_start) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
