#!/usr/bin/env python3
"""soncorepll closed-loop testbench"""

import argparse
import concurrent.futures
import dataclasses
import json
import math
import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from soncorepll import measure  # noqa: E402
from soncorepll.model_corner import Curve  # noqa: E402
from simulate import (CELLS, BenchError, Setup, bits, load_model, log, preamble, pwl, read_values,  # noqa: E402
                      ring_curve, run_ngspice, statistics, tie, ties)
from pump_pulses import measure_delivered  # noqa: E402

CORE = "spice/soncorepll_core.spice"
STAND_INS = {"clock_buffer": "benches/behavioural/clock_buffer.spice",
             "divider": "benches/behavioural/divider.spice"}
SETTLING_STAND_INS = {"ring_vco", "clock_buffer", "div23_cell", "divider_control"}

F_REF = 50e6
T_REF = 1 / F_REF
N = 20

# Reference edges at 10 ns + k x 20 ns, and pll_ctrl's sequence on them
# pll_ctrl's registers change on ref_clk, which reaches the detector 0.70 to 0.80 ns after the source edge, so
# they change 1.1 ns after it. At 0.3 ns the detector caught the edge on which hold falls.
FIRST_EDGE = 10e-9
CLOCK_TO_OUT = 1.1e-9
EDGE = 0.2e-9
SYNC_EDGE = 2
RELEASE_EDGE = 4
RESTART_EDGE = 5
BOOST_EDGES = 64

# Settling run
# No node of the settling run runs at the ring's rate, so its stretch takes a 50 ps step. The judged cycles keep
# a finer step for the TIE and the edges of the divider stand-in, and so do the FINE_LEAD_CYCLES before them,
# because the PFD's offset moves with the step. At tt the change from 50 ps to 10 ps moved the phase error from
# -43 ps to -21 ps over about 12 cycles (run of 17:59 UTC on 23 December).
SETTLING_CYCLES = 130
LOCK_CYCLES = 20
FINE_LEAD_CYCLES = 20
STEP_SETTLE = 50e-12
STEP_JUDGED = 10e-12

# Open run: a lead-in through the divider's restart on every transistor, tries of the ring alone at the transistor
# runs' step, then a confirm run of the whole loop from the lead-in's state, holding vctrl and C1's plate at the
# chosen level
# A try runs the ring with the ring runs' load (the divider's control and first 2/3 cell) for TRY_TIME and is read
# after the ring runs' settling time, which serves the search only. The level is taken only when a confirm run of
# twelve cycles, read over its last ten, meets the tolerance. A confirm run that misses corrects the search's target
# by the creep it saw, its rate less the tries' at its level.
STEP_LEAD = 20e-12
STEP_FINE = 10e-12
T_LEAD = 115e-9
RING_WINDOW = (30e-9, 88e-9)
TRY_TIME = 45e-9
CONFIRM_CYCLES = 12
OPEN_CYCLES = 10
OPEN_TOLERANCE = 2e-4
OPEN_TRIES = 5
OPEN_CONFIRMS = 3

# The first pair of tries is placed around the level where the ring runs' curve crosses 1 GHz. The ring alone at
# 10 ps against the confirm runs of the CI run started 20:35 UTC on 23 December read +122 ppm (tt), -156 ppm (ss)
# and +128 ppm (ff) at one level, with the divider's control cell held in one state where the loop's cycles
# through its states, so the tries aim at 1 GHz itself. A wrong guess costs a try or a confirm run, never the
# result.
OPEN_CREEP = 0.0
OPEN_SPREAD = 2e-4

# Transistor runs: ten cycles from the confirm run, stepped by 100 ps at the third reference edge and not stepped
# Both runs share the part before the step, which ends SPLIT_LEAD before the earlier of the two third edges.
TRANSISTOR_CYCLES = 10
STEP_SIZE = 100e-12
STEP_EDGE = 2
SPLIT_LEAD = 2e-9
LOCK_WINDOW = 200e-12
PLATE_FRACTION = 0.5
HOLD_MARGIN = 2.5e-9
OFFSET_CYCLES = 10

# Line of the filter's charge against the phase error, over the cycles of both transistor runs
# A cycle runs from CYCLE_LEAD before one reference edge at the detector to CYCLE_LEAD before the next, so it holds
# exactly one UP and DN pulse pair, and its bounds fall where the pump is off.
CYCLE_LEAD = 2e-9
FIT_MIN_CYCLES = 8
FIT_MAX_RESIDUAL = 0.1e-15

# Cold start of the logic around the model
LOGIC_CYCLES = 2000
LEVEL_MATCH = 1e-6
FLAT_SPAN = 0.05

PUMP_VCTRL = [0.55, 0.65, 0.75, 0.85, 0.95, 1.05, 1.15]
TAPS = {"low": "vlow", "mid": "vmid", "high": "vhigh"}


def edge_time(index):
    return FIRST_EDGE + index * T_REF


T_FIRST = edge_time(RESTART_EDGE)


# Netlists

def cell_includes():
    """Each cell's netlist, from the sign-off listing or from its schematic."""
    listing = os.environ.get("SIGNOFF_NETLIST")
    if not listing:
        return {cell: ROOT / f"build/xschem/{cell}.spice" for cell in CELLS}
    found = {}
    for line in Path(listing).read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip('"'))
            cell = path.name.split(".")[0]
            if cell in CELLS:
                found[cell] = path
    missing = sorted(set(CELLS) - set(found))
    if missing:
        raise BenchError(f"the netlist listing {listing} names no {', '.join(missing)}")
    return found


def transistor_includes():
    includes = list(cell_includes().values()) + [ROOT / "spice/divider.spice", ROOT / CORE]
    return check_files(includes)


def settling_includes(ring_stand_in):
    """Every cell on transistors except the ring, clock buffer and divider, which are fitted stand-ins."""
    cells = cell_includes()
    includes = [path for cell, path in cells.items() if cell not in SETTLING_STAND_INS]
    includes += [ring_stand_in, ROOT / STAND_INS["clock_buffer"], ROOT / STAND_INS["divider"], ROOT / CORE]
    return check_files(includes)


def check_files(paths):
    for path in paths:
        if not Path(path).is_file():
            raise BenchError(f"missing netlist {path}")
    return [str(path) for path in paths]


def drawn(cells):
    """True when every named cell comes from an extracted layout rather than its schematic."""
    if not os.environ.get("SIGNOFF_NETLIST"):
        return False
    return all("/build/xschem/" not in str(path) for cell, path in cell_includes().items() if cell in cells)


# Deck pieces

def reference_points(vdd, rises, stop):
    """Reference with 1 ns edges rising at the given times and high for half a period."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + 1e-9, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + 1e-9, 0.0)]
    points.append((max(stop, points[-1][0] + 1e-9), 0.0))
    return points


def register(vdd, rises=(), falls=(), initial=0):
    """A pll_ctrl output that changes CLOCK_TO_OUT after the given reference edges."""
    level = vdd if initial else 0.0
    points = [(0.0, level)]
    changes = sorted([(edge_time(index), vdd) for index in rises] + [(edge_time(index), 0.0) for index in falls])
    for when, value in changes:
        points += [(when + CLOCK_TO_OUT, points[-1][1]), (when + CLOCK_TO_OUT + EDGE, value)]
    return points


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
    text = run_ngspice(taps_deck(header, includes, vdd), folder / "taps", "taps")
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


# Ring and calibration

class RingCounts:
    """Divided-edge counts of the calibration, from ring runs that each start at their operating point."""

    def __init__(self, setup, taps, folder):
        self.setup = setup
        self.taps = taps
        self.folder = folder
        self.points = {}
        self.curves = {}
        self.runs = 0

    def levels(self):
        low, mid, high = (self.taps[name] for name in ("vlow", "vmid", "vhigh"))
        return [low, (low + mid) / 2, mid, (mid + high) / 2, high]

    def known(self, band, level):
        """The measured frequency of the band at that level, or None."""
        for measured, frequency in self.points.get(band, {}).items():
            if abs(measured - level) < LEVEL_MATCH:
                return frequency
        return None

    def measure(self, band, levels):
        """Run the band at each level that no run has measured yet."""
        wanted = [level for level in levels if self.known(band, level) is None]
        if not wanted:
            return
        self.runs += 1
        name = f"ring_band{band}_run{self.runs}"
        try:
            result = ring_curve(self.setup, band, self.setup.temp, self.setup.vdd, self.folder / name, wanted)
        except measure.MeasurementError as error:
            raise BenchError(str(error)) from error
        log(f"band {band}: " + ", ".join(f"{frequency / 1e6:.1f} MHz at {level:.3f} V"
                                         for level, frequency in zip(wanted, result["freq_hz"])))
        self.points.setdefault(band, {}).update(zip(wanted, result["freq_hz"]))

    def curve(self, band):
        """The band's curve at the five levels from vlow to vhigh."""
        if band not in self.curves:
            levels = self.levels()
            self.measure(band, levels)
            self.curves[band] = (levels, [self.known(band, level) for level in levels])
        return self.curves[band]

    def __call__(self, band, tap, cycles):
        if tap not in TAPS:
            raise BenchError(f"unknown tap {tap!r}")

        # Run the whole curve once the trim asks for an end, since the model needs the points between
        if tap == "mid":
            self.measure(band, [self.taps["vmid"]])
        else:
            self.curve(band)
        frequency = self.known(band, self.taps[TAPS[tap]])
        return int(math.floor(frequency * cycles * T_REF / N + 1e-9))


def calibrate(setup, taps, folder):
    """Band and trim from the calibration rule, counted on the bench's own ring runs."""
    model = load_model()
    counts = RingCounts(setup, taps, folder)
    result = model.calibrate(counts, N)
    for band, tap, cycles, count in result.steps:
        log(f"count band {band} at {tap}, {cycles} cycles: {count}")
    if result.fail is not None:
        raise BenchError(f"calibration failed: {result.fail}")
    counts.curve(result.band)
    return result, counts


# Cold start of the logic

class Unmeasured(Exception):
    """The logic holds the enabled ring in a band at a level that no ring run has measured."""

    def __init__(self, band, level):
        super().__init__(f"band {band} at {level:.4f} V")
        self.band = band
        self.level = level


class MeasuredRing:
    """The model's loop, stopped where the logic holds the enabled ring at a level that no ring run measured.

    Presets hold vctrl at a tap through the whole calibration, so the model reads each band only at the levels
    that the logic holds it at, and a band read at one level alone takes a flat curve through that point.
    """

    def __init__(self, loop, counts):
        self.loop = loop
        self.counts = counts

    def step(self, controls):
        if not controls.enable:
            # A disabled ring does not run, so any measured band serves
            if controls.band not in self.counts.points:
                if not self.counts.points:
                    raise Unmeasured(controls.band, self.loop.corner.tap("mid"))
                controls = dataclasses.replace(controls, band=next(iter(self.counts.points)))
            return self.loop.step(controls)
        level = self.loop.corner.tap(controls.preset) if controls.preset is not None else self.loop.vc
        if self.counts.known(controls.band, level) is None:
            raise Unmeasured(controls.band, level)
        return self.loop.step(controls)


def logic_corner(model, setup, taps, passives, counts):
    """The model's corner from every ring point measured so far, with a pump that no part before boost reads."""
    bands = {}
    for band, measured in counts.points.items():
        levels = sorted(measured)
        rates = [measured[level] for level in levels]
        if len(levels) == 1:
            levels, rates = [levels[0] - FLAT_SPAN, levels[0] + FLAT_SPAN], rates * 2
        bands[band] = (levels, rates)
    codes = list(range(1, 32))
    pump = {"vctrl": [0.5, 1.2], "trim": codes,
            "up_a": [[1.25e-6 * code] * 2 for code in codes], "dn_a": [[1.25e-6 * code] * 2 for code in codes],
            "boost_up_a": [[3.75e-6 * code] * 2 for code in codes],
            "boost_dn_a": [[3.75e-6 * code] * 2 for code in codes],
            "delivered": {str(code): dict(dict.fromkeys(("up", "dn", "boost_up", "boost_dn"), 1.0), boost_offset_c=0.0)
                          for code in codes}}

    # The restart lag is left at 0, because the band and trim picks did not move with it at 0, 1 and 3 ns
    return model.Corner(setup["corner"], setup["vdd"], taps, bands, pump, passives, restart_lag_s=0.0,
                        process=setup["process"], temp=setup["temp"],
                        generated_by=f"python3 benches/loop.py --corner {setup['corner']}, cold start")


def logic_modules():
    try:
        from soncorepll import closed_loop, logic
    except Exception as error:  # noqa: BLE001
        raise BenchError(f"the logic or its closed loop does not load: {error}") from error
    return closed_loop, logic


def cold_start_codes(setup, taps, passives, counts):
    """Band and trim that the logic sets in its cold start at N = 20, closed around the model on the bench's own
    ring runs, measuring each band and level that the logic asks for."""
    model = load_model()
    closed_loop, logic = logic_modules()
    for _ in range(4 * len(TAPS) * 8):
        corner = logic_corner(model, setup, taps, passives, counts)
        try:
            controller = logic.Logic()
            picked = closed_loop.calibrated(controller, MeasuredRing(model.Loop(corner, n=N), counts), N,
                                            LOGIC_CYCLES)
        except Unmeasured as missing:
            log(f"the logic's cold start runs band {missing.band} at {missing.level:.4f} V")
            counts.measure(missing.band, [missing.level])
            continue
        except logic.LogicError as error:
            raise BenchError(f"the logic's cold start failed: {error}") from error
        except (model.CornerError, model.ModelError) as error:
            raise BenchError(f"the model around the logic's cold start failed: {error}") from error
        if picked is None:
            calfail, _ = controller.apb_read(logic.CALFAIL)
            cause = logic.fail_cause(calfail)
            if cause is not None:
                raise BenchError(f"the logic's cold start failed with cal_fail, cause {cause}")
            raise BenchError(f"the logic raised no boost within {LOGIC_CYCLES} reference cycles of its cold start")
        return picked
    raise BenchError("the logic's cold start kept asking for ring levels that were not measured")


def ring_stand_in(curve, band, corner, path):
    """The band's curve as a table of the ring's excess frequency, fine enough to follow the model's curve."""
    grid = np.arange(0.0, 1.8001, 0.01)
    excess = (np.maximum(curve(grid), 1e6) - N * F_REF) / 1e6
    points = [f"{level:.2f}, {value:.6f}" for level, value in zip(grid, excess)]
    lines = [f"* ring_vco stand-in, band {band} at {corner}, written by benches/loop.py from its ring runs",
             f"* Its output is the excess frequency over {N} x 50 MHz in MHz, which the divider stand-in integrates.",
             ".subckt ring_vco vdd vss vctrl ibias band2 band1 band0 enable out",
             "rbias ibias vss 30k",
             "bfrequency out vss v = pwl(v(vctrl),"]
    lines += [f"+ {point}," for point in points[:-1]] + [f"+ {points[-1]})", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return path


# Closed loop

def core_deck(title, header, includes, vdd, controls, rises, setup, stop, step, start=0.0, initial=None,
              state=None, params=None, save_state=False, saves=()):
    """The analog top with its loads, from its operating point or from a saved state, until stop."""
    lines = preamble(title, header, includes)
    for name, value in (params or {}).items():
        lines.append(f".param {name}={value:.6g}")
    lines += [f"vdd vdd 0 {vdd}", f"vbench vbench 0 {vdd}"] + ties()

    # Reference through 50 ohm and a pad estimate
    lines += [f"vref ref_src 0 {pwl(reference_points(vdd, rises, stop + T_REF), start)}",
              "rref ref_src ref_in 50",
              "cpad ref_in 0 200f"]

    # Sequenced controls through kit buffers
    for name, points in controls.items():
        lines += [f"v{name} {name}_src 0 {pwl(points, start)}",
                  f"x{name} {name}_src 0 0 vbench vbench {name} sky130_fd_sc_hd__buf_2"]

    # Core and its loads
    static = bits(N, 5) + bits(setup["band"], 3) + bits(setup["trim"], 5)
    lines += [
        "xcore vdd 0 ref_in clk_out ref_clk div_clk late " + " ".join(static),
        "+ boost tie_low preset_mid tie_low hold sync tie_high tie_high soncorepll_core",
        "cref_clk ref_clk 0 20f",
        "clate late 0 5f",
    ] + spine_load()

    # Start from the operating point with the named nodes held, or from every node of a saved state
    if state is None:
        lines.append(".ic " + " ".join(f"v({node})={value:.5f}" for node, value in initial.items()))
    else:
        lines.append(f'.include "{state}"')
    vectors = " ".join(["v(xcore.ref_pfd)", "v(div_clk)", "v(clk_out)", "v(xcore.vctrl)",
                        "v(xcore.xfilter.plate)", "i(vdd)"] + list(saves))
    lines += [
        ".control",
        "set numdgt=15",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap klu",
        f"save {vectors}",
        f"tran {step:g} {stop - start:.9e} 0 {step:g}",
        f"wrdata wave.txt {vectors}",
    ]
    if save_state:
        lines.append("wrnodev state.ic")
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_controls(vdd):
    """pll_ctrl's restart: sync for two periods, hold and preset_mid falling with it, then boost."""
    return {
        "preset_mid": register(vdd, falls=[RELEASE_EDGE], initial=1),
        "sync": register(vdd, rises=[SYNC_EDGE], falls=[RELEASE_EDGE]),
        "hold": register(vdd, falls=[RELEASE_EDGE], initial=1),
        "boost": register(vdd, rises=[SYNC_EDGE], falls=[SYNC_EDGE + BOOST_EDGES]),
    }


def transistor_controls(vdd, release=None):
    """The same restart with the filter left at its start, and hold falling at release when given."""
    hold = [(0.0, vdd)]
    if release is not None:
        hold += [(release, vdd), (release + EDGE, 0.0)]
    return {
        "preset_mid": [(0.0, 0.0)],
        "sync": register(vdd, rises=[SYNC_EDGE], falls=[RELEASE_EDGE]),
        "hold": hold,
        "boost": [(0.0, 0.0)],
    }


def edges_of(waves, vdd):
    time_ = waves["time"]
    return (measure.edges(time_, waves["v(xcore.ref_pfd)"], vdd / 2),
            measure.edges(time_, waves["v(div_clk)"], vdd / 2),
            measure.edges(time_, waves["v(clk_out)"], vdd / 2))


def reference_at(ref, when):
    """The detector's reference edge that belongs to the source edge at when."""
    if ref.size == 0:
        raise BenchError("no reference edge reached the detector")
    edge = ref[np.argmin(np.abs(ref - when - 0.5e-9))]
    if abs(edge - when) > 2e-9:
        raise BenchError(f"no reference edge at {when * 1e9:.0f} ns")
    return float(edge)


def first_error(ref, fb):
    """Divided edge minus reference edge for the restart's reference edge."""
    restart = reference_at(ref, T_FIRST)
    after = fb[(fb > restart - T_REF / 2) & (fb < restart + T_REF / 2)]
    if after.size == 0:
        raise BenchError("no divided edge within half a period of the restart edge")
    return float(after[np.argmin(np.abs(after - restart))] - restart)


def open_lead(setup, header, includes, v_lock, folder):
    """Transistors from the lock voltage with hold high, through the divider's restart, at the lead-in's step."""
    vdd = setup["vdd"]
    deck = core_deck(f"soncorepll at N = {N}, held at the lock voltage", header, includes, vdd,
                     transistor_controls(vdd), [edge_time(k) for k in range(RESTART_EDGE + 1)], setup, T_LEAD,
                     STEP_LEAD, initial={"xcore.vctrl": v_lock, "xcore.xfilter.plate": v_lock,
                                           "xcore.xvco.ring1": 0.0}, save_state=True)
    text = run_ngspice(deck, folder, "loop")
    waves = measure.read_waveforms(folder / "wave.txt")
    ref, fb, out = edges_of(waves, vdd)

    # Rate of the held ring at the lead-in's step
    start, stop = RING_WINDOW
    inside = out[(out >= start) & (out <= stop)]
    if inside.size < 10:
        raise BenchError(f"{inside.size} clk_out edges between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    rate = (inside.size - 1) / (inside[-1] - inside[0])

    # The restart's divided edge, and the reference path's own delay from the source edge to the detector
    lag = first_error(ref, fb)
    detected = reference_at(ref, T_FIRST)
    return {"rate": rate, "lag": lag, "restart_edge": detected + lag, "ref_delay": detected - T_FIRST,
            "state": folder / "state.ic", "stats": statistics(text)}


def held_state(source, target, vctrl):
    """A saved state with vctrl and C1's plate moved to one level."""
    text = Path(source).read_text()
    pattern = re.compile(r"^(\.ic\s+v\((?:xcore\.vctrl|xcore\.xfilter\.plate)\)\s*=\s*)\S+\s*$", re.I | re.M)
    text, count = pattern.subn(lambda match: f"{match.group(1)}{vctrl:.6f}", text)
    if count != 2:
        raise BenchError(f"{source} holds {count} of the lines for vctrl and C1's plate, 2 expected")
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text(text)
    return Path(target)


def open_window(time_, out, fb, stop, cycles=OPEN_CYCLES):
    """Rate of clk_out over the last cycles reference cycles before stop, and the divided edges in them."""
    start = stop - cycles * T_REF
    inside = out[(out >= start) & (out <= stop)]
    if inside.size < N * cycles // 2:
        raise BenchError(f"{inside.size} clk_out edges in the last {cycles} reference cycles of the open run")
    divided = fb[(fb >= start) & (fb <= stop)]
    if divided.size < cycles - 1:
        raise BenchError(f"{divided.size} divided edges in the last {cycles} reference cycles of the open run")
    if time_[-1] < stop - 1e-12:
        raise BenchError(f"the open run ends at {time_[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return (inside.size - 1) / (inside[-1] - inside[0]), divided


def open_try(setup, header, includes, lead, vctrl, folder, cycles=CONFIRM_CYCLES, judged=OPEN_CYCLES):
    """vctrl and C1's plate moved to one level from the lead-in's state, then cycles reference cycles at the
    fine step, read over the last judged ones."""
    vdd = setup["vdd"]
    stop = T_LEAD + cycles * T_REF
    state = held_state(lead["state"], folder / "start.ic", vctrl)
    deck = core_deck(f"soncorepll at N = {N}, held at {vctrl:.6f} V", header, includes, vdd,
                     transistor_controls(vdd), [edge_time(k) for k in range(RESTART_EDGE + 1)], setup, stop,
                     STEP_FINE, start=T_LEAD, state=state, save_state=True)
    text = run_ngspice(deck, folder, "loop")
    waves = measure.read_waveforms(folder / "wave.txt")
    waves["time"] = waves["time"] + T_LEAD
    _, fb, out = edges_of(waves, vdd)
    rate, divided = open_window(waves["time"], out, fb, stop, judged)
    return {"vctrl": vctrl, "rate": rate, "error": rate / (N * F_REF) - 1, "divided": divided,
            "divided_period": float(np.mean(np.diff(divided))), "end": stop, "ref_delay": lead["ref_delay"],
            "state": folder / "state.ic", "stats": statistics(text)}


def ring_try(setup, band, vctrl, folder):
    """The ring alone in the loop's band at one level and the fine step, read as the ring runs are."""
    result = ring_curve(setup, band, setup.temp, setup.vdd, folder, [vctrl], STEP_FINE, TRY_TIME)
    rate = result["freq_hz"][0]
    return {"vctrl": vctrl, "rate": rate, "error": rate / (N * F_REF) - 1, "stats": result["stats"]}


def next_voltage(tries, target=N * F_REF):
    """Secant step toward the target rate through the two tries nearest to it."""
    nearest = sorted(tries, key=lambda entry: abs(entry["rate"] - target))[:2]
    if len(nearest) < 2:
        raise BenchError("the secant step needs two tries")
    first, second = nearest
    gain = (second["rate"] - first["rate"]) / (second["vctrl"] - first["vctrl"])
    if not gain > 0:
        raise BenchError(f"the held ring's rate does not rise with vctrl between {first['vctrl']:.6f} V and "
                         f"{second['vctrl']:.6f} V")
    return first["vctrl"] - (first["rate"] - target) / gain


def ring_gain(tries):
    """The ring's gain in Hz/V, the slope of the straight line through every try.

    Each try starts the ring alone from its own operating point, so no earlier state leans on the slope.
    """
    levels = np.array([entry["vctrl"] for entry in tries], dtype=float)
    rates = np.array([entry["rate"] for entry in tries], dtype=float)
    if np.unique(levels).size < 2:
        raise BenchError("no second try at another vctrl to take the ring gain from")
    gain = float(np.polyfit(levels - levels.mean(), rates, 1)[0])
    if not gain > 0:
        raise BenchError(f"the held ring's gain is {gain / 1e6:.1f} MHz/V")
    return gain


def find_lock_voltage(pool, run_try, guesses, tolerance=OPEN_TOLERANCE, limit=OPEN_TRIES, tries=None, creep=0.0):
    """Tries until one runs within tolerance of N x 50 MHz once corrected by creep (in Hz), or two of them
    bracket it: the guesses side by side, then secant steps one at a time. run_try(vctrl, index) returns a try, and tries holds the tries
    of earlier rounds, to which the new ones are added."""
    tries = [] if tries is None else tries
    target = N * F_REF - creep
    pending = [pool.submit(run_try, vctrl, len(tries) + index) for index, vctrl in enumerate(guesses)]
    while True:
        for job in pending:
            tries.append(job.result())
            entry = tries[-1]
            log(f"open try {len(tries)} at {entry['vctrl']:.6f} V: {entry['rate'] / 1e6:.4f} MHz, "
                f"{entry['error'] * 1e6:+.0f} ppm")
        best = min(tries, key=lambda entry: abs(entry["rate"] - target))
        rates = [entry["rate"] for entry in tries]
        if abs(best["rate"] / target - 1) <= tolerance or min(rates) <= target <= max(rates):
            return best, tries
        if len(tries) >= limit:
            raise BenchError(f"the open run found no vctrl within {tolerance * 100:g} % of {N * F_REF / 1e6:.0f} MHz "
                             f"in {len(tries)} tries, the nearest {best['error'] * 100:+.4f} % at "
                             f"{best['vctrl']:.6f} V")
        pending = [pool.submit(run_try, next_voltage(tries, target), len(tries))]


def short_line(tries, vctrl):
    """The tries' rate at vctrl, on the straight line through every try."""
    levels = np.array([entry["vctrl"] for entry in tries], dtype=float)
    rates = np.array([entry["rate"] for entry in tries], dtype=float)
    return float(rates.mean() + ring_gain(tries) * (vctrl - levels.mean()))


def open_search(pool, run_try, run_confirm, guesses, tolerance=OPEN_TOLERANCE):
    """Tries until one lies within tolerance of the target or two bracket it, then a confirm run where the nearest
    two meet it, until a confirm run meets the tolerance. run_confirm(vctrl, index) returns a run read over
    OPEN_CYCLES. Returns the confirm run, the tries and the confirm runs."""
    tries, confirms = [], []
    creep = OPEN_CREEP * N * F_REF
    for index in range(OPEN_CONFIRMS):
        limit = len(tries) + (OPEN_TRIES if index == 0 else OPEN_TRIES - 2)
        _, tries = find_lock_voltage(pool, run_try, guesses, tolerance, limit, tries, creep)
        confirm = run_confirm(next_voltage(tries, N * F_REF - creep), index)
        confirm["creep"] = confirm["rate"] - short_line(tries, confirm["vctrl"])
        confirms.append(confirm)
        log(f"confirm run {index + 1} at {confirm['vctrl']:.6f} V: {confirm['rate'] / 1e6:.4f} MHz, "
            f"{confirm['error'] * 1e6:+.0f} ppm over its last {OPEN_CYCLES} cycles, "
            f"{confirm['creep'] / (N * F_REF) * 1e6:+.0f} ppm from the tries")
        if abs(confirm["error"]) <= tolerance:
            return confirm, tries, confirms

        # Aim the tries where the confirm run would meet the target
        creep = confirm["creep"]
        guesses = []
    raise BenchError(f"no confirm run within {tolerance * 100:g} % of {N * F_REF / 1e6:.0f} MHz in "
                     f"{OPEN_CONFIRMS} rounds, the last {confirms[-1]['error'] * 100:+.4f} % at "
                     f"{confirms[-1]['vctrl']:.6f} V")


def settling_part(setup, header, includes, vdd, restart_edge, cycles, folder, judged):
    """The sequence from the preset on the fitted stand-ins up to the fine part, or the fine part (the judged
    cycles and the cycles that lead into them) from the saved state."""
    split = T_FIRST + (cycles - LOCK_CYCLES - FINE_LEAD_CYCLES - 0.5) * T_REF
    stop = T_FIRST + (cycles + 0.5) * T_REF
    rises = [edge_time(k) for k in range(int((stop - FIRST_EDGE) / T_REF) + 2)]
    params = {"divider_n": N, "divider_restart": restart_edge, "f_ref": F_REF}
    name, start, end, step = ("judged", split, stop, STEP_JUDGED) if judged else ("settling", 0.0, split, STEP_SETTLE)
    deck = core_deck(f"soncorepll {name} at N = {N}, fitted ring and divider stand-ins", header, includes, vdd,
                     settling_controls(vdd), rises, setup, end, step, start=start,
                     initial={"xcore.vctrl": setup["vmid"], "xcore.xfilter.plate": setup["vmid"],
                              "xcore.xdivider.phase": 0.0},
                     state=folder / "settling/state.ic" if judged else None, params={**params, "run_start": start},
                     save_state=not judged, saves=["v(xcore.xdivider.phase)"])
    text = run_ngspice(deck, folder / name, "loop")
    waves = measure.read_waveforms(folder / name / "wave.txt")
    waves["time"] = waves["time"] + start
    return waves, statistics(text)


def settled_offset(waves, vdd):
    """Mean phase error over the last cycles of the settling stretch, where the divided edge rests."""
    ref, fb, _ = edges_of(waves, vdd)
    _, errors = measure.paired_errors(ref[ref < waves["time"][-1] - 1e-9], fb)
    if errors.size < OFFSET_CYCLES:
        raise BenchError(f"{errors.size} paired edges in the settling stretch, {OFFSET_CYCLES} needed")
    return float(np.mean(errors[-OFFSET_CYCLES:]))


def write_waves(path, waves):
    names = list(waves)
    table = np.column_stack([waves[name] for name in names])
    lines = [" ".join(f"{name:<24}" for name in names)]
    lines += [" ".join(f"{value: .15e}" for value in row) for row in table]
    Path(path).write_text("\n".join(lines) + "\n")


def join_waves(parts):
    """One record from runs that each continue the last."""
    joined = {}
    last = -math.inf
    for waves in parts:
        keep = waves["time"] > last + 1e-16
        for name, values in waves.items():
            joined.setdefault(name, []).append(values[keep])
        last = waves["time"][keep][-1]
    return {name: np.concatenate(values) for name, values in joined.items()}


def ring_edges(waves, restart_edge):
    """The stand-in ring's edges, where N times the divided clock's phase since the restart crosses a whole cycle."""
    time_ = waves["time"]
    after = time_ > restart_edge
    times = np.concatenate([[restart_edge], time_[after]])
    cycles = N * (F_REF * (times - restart_edge)
                  + np.concatenate([[0.0], waves["v(xcore.xdivider.phase)"][after]]))
    if cycles.size < 2 or np.any(np.diff(cycles) <= 0):
        raise BenchError("the stand-in ring's phase does not advance at every time step")
    return np.interp(np.arange(0, math.floor(cycles[-1]) + 1), cycles, times)


def transistor_rises(opened, offset, shift):
    """Source edges of the reference: the sequence's own, then the compared edges placed from the open run's
    divided edges so that the first divided edge comes offset after its reference edge, moved by shift from the
    third compared edge on. Returns the edges and the first compared one."""
    following = opened["divided"][-1] + opened["divided_period"]
    while min(following, following - offset) < opened["end"] + HOLD_MARGIN:
        following += opened["divided_period"]
    first = following - offset - opened["ref_delay"]
    rises = [edge_time(k) for k in range(RESTART_EDGE + 1)]
    rises += [first + k * T_REF + (shift if k >= STEP_EDGE else 0.0) for k in range(TRANSISTOR_CYCLES + 2)]
    return rises, first


def split_time(first):
    """End of the part that the stepped and unstepped runs share, before either run's third compared edge."""
    return first + STEP_EDGE * T_REF - STEP_SIZE - SPLIT_LEAD


def transistor_prefix(setup, header, includes, vdd, opened, offset, folder):
    """The transistor runs' shared part, from the confirm run's state to just before the step, with hold falling
    just after the confirm run's end."""
    rises, first = transistor_rises(opened, offset, 0.0)
    stop = split_time(first)
    deck = core_deck(f"soncorepll at N = {N} on transistors, up to the reference step", header, includes, vdd,
                     transistor_controls(vdd, release=opened["end"] + 0.5e-9), rises, setup, stop, STEP_FINE,
                     start=opened["end"], state=opened["state"], save_state=True)
    text = run_ngspice(deck, folder, "loop")
    waves = measure.read_waveforms(folder / "wave.txt")
    waves["time"] = waves["time"] + opened["end"]
    return {"waves": waves, "state": folder / "state.ic", "first": first, "stop": stop, "stats": statistics(text)}


def transistor_run(setup, header, includes, vdd, opened, offset, shift, prefix, folder):
    """The transistor run of ten reference cycles, continued from the shared part, with the reference moved by
    shift from the third compared edge on."""
    rises, first = transistor_rises(opened, offset, shift)
    if abs(first - prefix["first"]) > 1e-15:
        raise BenchError("the transistor run and its shared part place their compared edges apart")
    stop = first + TRANSISTOR_CYCLES * T_REF + max(shift, 0.0) + 3e-9
    moved = f", reference moved {shift * 1e12:+.0f} ps" if shift else ""
    deck = core_deck(f"soncorepll at N = {N}, {TRANSISTOR_CYCLES} cycles on transistors{moved}", header, includes,
                     vdd, transistor_controls(vdd, release=opened["end"] + 0.5e-9), rises, setup, stop, STEP_FINE,
                     start=prefix["stop"], state=prefix["state"])
    text = run_ngspice(deck, folder, "loop")
    waves = measure.read_waveforms(folder / "wave.txt")
    waves["time"] = waves["time"] + prefix["stop"]
    return join_waves([prefix["waves"], waves]), first, statistics(text)


# Figures

def settled_figures(waves, out, vdd):
    """Lock, phase error, TIE, spur and lock voltage over the settling run's last 20 cycles."""
    time_ = waves["time"]
    ref, fb, _ = edges_of(waves, vdd)
    period = T_REF / N
    ref = ref[ref < time_[-1] - 1e-9]
    state = measure.lock_state(ref, fb, cycles=LOCK_CYCLES)
    start, stop = ref[-LOCK_CYCLES - 1], ref[-1]
    judged_out = out[(out >= start) & (out < stop)]
    error = measure.static_phase_error(ref, fb[fb < stop + T_REF / 2], LOCK_CYCLES)
    window = (time_ >= start) & (time_ <= stop)
    return {
        "settled": int(state["locked"]),
        "lock_count": state["count"],
        "lock_worst_ps": state["worst"] * 1e12,
        "lock_drift_ps": state["drift"] * 1e12,
        "settling_spe_ps": abs(error) * 1e12,
        "settling_spe_signed_ps": error * 1e12,
        "tie_pp_ps": measure.tie_peak_to_peak(judged_out, period) * 1e12,
        "spur_dbc": measure.spur_dbc(judged_out, period, F_REF),
        "lock_vctrl_v": float(np.mean(waves["v(xcore.vctrl)"][window])),
        "settling_steps_per_cycle": period / float(np.max(np.diff(time_[window]))),
    }


def run_edges(waves, vdd, first):
    """The compared reference edges of a transistor run, its divided and clk_out edges, and the phase error at each
    compared edge (NaN where no divided edge lies within half a period)."""
    ref, fb, out = edges_of(waves, vdd)
    ref = ref[ref > first - 1e-9][:TRANSISTOR_CYCLES + 1]
    if ref.size < TRANSISTOR_CYCLES + 1:
        raise BenchError(f"{ref.size} reference edges in the transistor run, {TRANSISTOR_CYCLES + 1} needed")
    errors = []
    for edge in ref:
        near = fb[np.abs(fb - edge) < T_REF / 2]
        errors.append(float(near[np.argmin(np.abs(near - edge))] - edge) if near.size else math.nan)
    return ref, fb, out, np.array(errors)


def stepped_figures(ref, fb, out, errors):
    """Count, window and ring edges of the stepped run."""
    state = measure.lock_state(ref, fb, cycles=TRANSISTOR_CYCLES, window=LOCK_WINDOW, wander=1.0)

    # Ring edges in each divided period from the first compared divided edge to the last
    divided = fb[(fb > ref[0] - T_REF / 2) & (fb < ref[-1] + T_REF / 2)]
    ring = np.diff(np.searchsorted(out, divided))
    worst = float(np.max(np.abs(errors))) if np.all(np.isfinite(errors)) else math.inf
    return {
        "transistor_count": state["count"],
        "transistor_periods": int(ring.size),
        "transistor_ring_edges_min": int(ring.min()) if ring.size else 0,
        "transistor_ring_edges_max": int(ring.max()) if ring.size else 0,
        "transistor_worst_ps": worst * 1e12,
        "transistor_first_error_ps": errors[0] * 1e12,
        "transistor_last_error_ps": errors[-1] * 1e12,
    }


def stepped_holds(figures):
    """True when the stepped run counts right, keeps 20 ring edges in every divided period and stays in the window."""
    return (figures["transistor_count"] == TRANSISTOR_CYCLES
            and figures["transistor_periods"] == TRANSISTOR_CYCLES
            and figures["transistor_ring_edges_min"] == N and figures["transistor_ring_edges_max"] == N
            and figures["transistor_worst_ps"] < LOCK_WINDOW * 1e12)


def transistor_locked(figures):
    """True when the stepped run holds and the difference of the two runs moves C1's plate the right way, by at
    least half the model's move."""
    return bool(stepped_holds(figures) and figures["transistor_corrected"]
                and figures["plate_move_ratio"] >= PLATE_FRACTION)


def plate_difference(stepped, unstepped, ref):
    """C1's plate in the stepped run less the unstepped one, from before the step to before the last compared
    edge's pulse, both read at the unstepped run's times."""
    times = [ref[STEP_EDGE] - 2e-9, ref[-1] - 2e-9]
    moved = np.interp(times, stepped["time"], stepped["v(xcore.xfilter.plate)"])
    held = np.interp(times, unstepped["time"], unstepped["v(xcore.xfilter.plate)"])
    return float((moved[1] - held[1]) - (moved[0] - held[0]))


def cycle_charges(waves, ref, c1, c2):
    """Charge that reached the filter over each cycle between compared reference edges, C1 times the plate's move
    plus C2 times vctrl's, and the phase error of the cycle's own reference edge as run_edges gives it."""
    time_ = waves["time"]
    bounds = np.asarray(ref, dtype=float) - CYCLE_LEAD
    if bounds.size < 2 or bounds[0] < time_[0] or bounds[-1] > time_[-1]:
        raise BenchError("the transistor run does not cover its compared cycles")
    plate = np.interp(bounds, time_, waves["v(xcore.xfilter.plate)"])
    vctrl = np.interp(bounds, time_, waves["v(xcore.vctrl)"])
    return c1 * np.diff(plate) + c2 * np.diff(vctrl)


def charge_line(errors, charges):
    """Straight line of charge against phase error: its zero crossing in seconds, its slope in C/s (A), the
    number of cycles and the rms residual in C."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.ndim != 1 or errors.shape != charges.shape:
        raise BenchError(f"{errors.size} phase errors against {charges.size} charges")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise BenchError("a cycle of the transistor runs has no phase error or charge")
    if errors.size < FIT_MIN_CYCLES:
        raise BenchError(f"{errors.size} cycles behind the charge line, {FIT_MIN_CYCLES} needed")
    centre = errors.mean()
    spread = errors - centre
    if float(np.sum(spread ** 2)) <= 0:
        raise BenchError("every cycle has the same phase error, so the charge line has no slope")
    slope = float(np.sum(spread * (charges - charges.mean())) / np.sum(spread ** 2))
    if not slope > 0:
        raise BenchError(f"the charge falls with the phase error ({slope * 1e6:.2f} uA)")
    residual = float(np.sqrt(np.mean((charges - charges.mean() - slope * spread) ** 2)))
    if residual > FIT_MAX_RESIDUAL:
        raise BenchError(f"the charge line leaves {residual * 1e15:.3f} fC rms, at most {FIT_MAX_RESIDUAL * 1e15:g} "
                         f"fC allowed")
    return {"zero_s": float(centre - charges.mean() / slope), "slope_a": slope, "cycles": int(errors.size),
            "residual_c": residual}


def transistor_spe(runs, passives, static_icp):
    """Static phase error from the charge line through every cycle of the transistor runs, given as
    (waves, ref, errors) each."""
    errors, charges = [], []
    for waves, ref, run_errors in runs:
        charges.append(cycle_charges(waves, ref, passives["c1"], passives["c2"]))
        errors.append(np.asarray(run_errors, dtype=float)[:len(ref) - 1])
    line = charge_line(np.concatenate(errors), np.concatenate(charges))
    return {
        "spe_ps": abs(line["zero_s"]) * 1e12,
        "spe_signed_ps": line["zero_s"] * 1e12,
        "spe_slope_ua": line["slope_a"] * 1e6,
        "spe_slope_pct": 100 * line["slope_a"] / static_icp,
        "spe_cycles": line["cycles"],
        "spe_residual_fc": line["residual_c"] * 1e15,
    }


def model_run(model, corner, band, trim, phase_error, vctrl0, cycles, shift=0.0):
    """The model's phase error at each of cycles reference edges from one start, and C1's plate after each
    period. A reference edge moved by shift from edge STEP_EDGE on is made by scaling the ring's rate over the
    period before it, which moves every later divided edge against the reference by the same amount."""
    loop = model.Loop(corner, n=N, vctrl0=vctrl0, phase0_s=phase_error)
    edges = [phase_error] if phase_error < 0 else []
    plates = []
    for k in range(cycles + 1):
        loop.ring_scale = 1.0 + shift / T_REF if k == STEP_EDGE - 1 else 1.0
        cycle = loop.step(model.Controls(hold=False, boost=False, band=band, trim=trim, n=N))
        edges += [k * T_REF + t for t in cycle.div_edges]
        plates.append(loop.vp)
    edges = np.array(edges)
    errors = np.full(cycles, np.nan)
    for k in range(cycles):
        if edges.size:
            nearest = edges[np.argmin(np.abs(edges - k * T_REF))]
            if abs(nearest - k * T_REF) < T_REF / 2:
                errors[k] = nearest - k * T_REF
    return errors, np.array(plates)


def step_agreement(model, corner, band, trim, stepped_errors, unstepped_errors, shift, plate_start, plate_move):
    """The model's response to the same step from the unstepped run's first error, with C1's plate where the runs
    had it, against the difference of the two transistor runs."""
    measured = stepped_errors - unstepped_errors
    cycles = measured.size
    held, held_plates = model_run(model, corner, band, trim, unstepped_errors[0], plate_start, cycles)
    moved, moved_plates = model_run(model, corner, band, trim, unstepped_errors[0], plate_start, cycles, shift)
    modelled = moved - held
    model_plate = float(moved_plates[cycles - 2] - held_plates[cycles - 2])
    if model_plate == 0:
        raise BenchError("the model's plate does not move after the step")
    step = float(measured[STEP_EDGE])
    return {
        "step_measured_ps": step * 1e12,
        "plate_move_mv": plate_move * 1e3,
        "model_plate_move_mv": model_plate * 1e3,
        "plate_move_ratio": plate_move / model_plate,
        "transistor_corrected": int(plate_move * step > 0),
        "step_error_pct": measure.step_error_pct(modelled, measured),
    }, measured, modelled


def open_corner(model, setup, taps, passives, pump, band, chosen, gain):
    """The model's corner with the band's ring as the straight line through the confirm run's rate at the short
    tries' gain."""
    levels = [chosen["vctrl"] - FLAT_SPAN, chosen["vctrl"] + FLAT_SPAN]
    rates = [chosen["rate"] - gain * FLAT_SPAN, chosen["rate"] + gain * FLAT_SPAN]
    return model.Corner(setup["corner"], setup["vdd"], taps, {band: (levels, rates)}, pump, passives,
                        restart_lag_s=0.0, process=setup["process"], temp=setup["temp"],
                        generated_by=f"python3 benches/loop.py --corner {setup['corner']}, open run")


def compared_errors(waves, vdd, cycles):
    """Phase error of each reference cycle from the restart edge on."""
    ref, fb, _ = edges_of(waves, vdd)
    indices, errors = measure.paired_errors(ref, fb)
    first = int(np.flatnonzero(ref == reference_at(ref, T_FIRST))[0])
    if first + cycles > ref.size:
        raise BenchError(f"{ref.size - first} reference edges after the restart, {cycles} needed")
    found = dict(zip(indices.tolist(), errors.tolist()))
    wanted = range(first, first + cycles)
    missing = [index for index in wanted if index not in found]
    if missing:
        raise BenchError(f"{len(missing)} reference edges after the restart have no divided edge")
    return np.array([found[index] for index in wanted])


# Model agreement

def model_corner(model, setup, taps, passives, pump, counts, band, restart_lag):
    """The model's corner from the bench's own figures, holding the one band that the loop runs in."""
    levels, frequencies = counts.curve(band)
    return model.Corner(setup["corner"], setup["vdd"], taps, {band: (levels, frequencies)}, pump, passives,
                        restart_lag_s=restart_lag, process=setup["process"], temp=setup["temp"],
                        generated_by=f"python3 benches/loop.py --corner {setup['corner']}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def print_figures(figures, digits=6):
    for name, value in figures.items():
        print(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}", flush=True)


def main():
    parser = argparse.ArgumentParser(description="soncorepll closed loop at N = 20, in the two-run form")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cycles", type=int, default=SETTLING_CYCLES,
                        help="compared reference cycles of the settling run")
    parser.add_argument("--require-lock", action="store_true",
                        help="exit non-zero when the judged figure locked is 0 (for make lock)")
    args = parser.parse_args()
    if args.cycles < BOOST_EDGES + FINE_LEAD_CYCLES + LOCK_CYCLES:
        raise SystemExit(f"loop: --cycles must cover the boosted, {FINE_LEAD_CYCLES} fine and {LOCK_CYCLES} judged "
                         "cycles")

    folder = Path(args.dir or ROOT / f"build/loop/{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cpu_start = cpu_seconds()
    wall_start = time.time()

    try:
        setup = Setup(args.corner, folder)
        vdd, temp = setup.vdd, setup.temp
        header = setup.header(temp, vdd)
        log(f"corner {args.corner} ({setup.process}, {vdd:g} V, {temp:g} C), run folder {folder}")

        # Measure the taps and the filter, and calibrate on the ring by the curves and by the logic's cold start
        cells = check_files([*cell_includes().values(), ROOT / "spice/divider.spice"])
        taps, passives = measure_taps(header, cells, vdd, folder)
        result, counts = calibrate(setup, taps, folder)
        loop_setup = {"vmid": taps["vmid"], "vdd": vdd, "temp": temp, "corner": args.corner,
                      "process": setup.process}
        band, trim = cold_start_codes(loop_setup, taps, passives, counts)
        print_figures({"curve_band": result.band, "curve_trim": result.trim, "band": band, "trim": trim,
                       "count_low": result.c1, "count_high": result.c2})
        if (band, trim) != (result.band, result.trim):
            log(f"the logic's cold start sets band {band}, trim {trim}, where the curves give band {result.band}, "
                f"trim {result.trim}; the loop runs where the logic sets it")
        loop_setup.update(band=band, trim=trim)
        levels, frequencies = counts.curve(band)
        curve = Curve(levels, frequencies)
        v_lock = curve.voltage(N * F_REF)
        if v_lock is None:
            raise BenchError(f"band {band} does not reach {N * F_REF / 1e6:.0f} MHz inside its curve")
        transistors = transistor_includes()

        with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
            # Measure the pump at the loop's trim beside the open run's lead-in at the fitted lock voltage, and
            # start the tries of the ring alone around the curve's level for 1 GHz
            pump_job = pool.submit(measure_pump, header, cells, vdd, trim, folder)
            lead_job = pool.submit(open_lead, loop_setup, header, transistors, v_lock, folder / "open")
            slope = float(curve.slope(v_lock))
            spread = OPEN_SPREAD * N * F_REF / slope

            def run_try(vctrl, index):
                return ring_try(setup, band, vctrl, folder / f"open_try{index + 1}")

            def run_confirm(vctrl, index):
                return open_try(loop_setup, header, transistors, lead_job.result(), vctrl,
                                folder / f"open_confirm{index + 1}")

            search_job = pool.submit(open_search, pool, run_try, run_confirm, [v_lock - spread, v_lock + spread])
            pump = pump_job.result()
            delivered = measure_delivered(header, cells, vdd, trim, pump, taps["vmid"], folder)
            pump["delivered"] = {str(trim): delivered}
            lead = lead_job.result()
            print_figures({
                "ring_gain_mhz_v": (frequencies[-1] - frequencies[0]) / (levels[-1] - levels[0]) / 1e6,
                "f_vlow_mhz": frequencies[0] / 1e6, "f_vmid_mhz": frequencies[2] / 1e6,
                "f_vhigh_mhz": frequencies[-1] / 1e6,
                "icp_up_ua": float(np.interp(taps["vmid"], pump["vctrl"], pump["up_a"][0])) * 1e6,
                "icp_dn_ua": float(np.interp(taps["vmid"], pump["vctrl"], pump["dn_a"][0])) * 1e6,
                "boost_up_ua": float(np.interp(taps["vmid"], pump["vctrl"], pump["boost_up_a"][0])) * 1e6,
                "boost_dn_ua": float(np.interp(taps["vmid"], pump["vctrl"], pump["boost_dn_a"][0])) * 1e6,
                "r1_kohm": passives["r1"] / 1e3, "c1_pf": passives["c1"] * 1e12, "c2_pf": passives["c2"] * 1e12,
                "r1b_kohm": passives["r1b"] / 1e3, "vmid_v": taps["vmid"],
                **{f"delivered_{key}": value for key, value in delivered.items()},
                "fitted_lock_vctrl_v": v_lock,
                "fitted_gain_mhz_v": slope / 1e6,
            })
            print_figures({"lead_ring_mhz": lead["rate"] / 1e6,
                           "lead_fit_error_pct": 100 * (lead["rate"] / (N * F_REF) - 1),
                           "restart_lag_ps": lead["lag"] * 1e12}, 5)

            # Start the settling run's stretch on the fitted stand-ins, restarted as late as the transistor divider
            stand_in = ring_stand_in(curve, band, args.corner, folder / "ring_stand_in.spice")
            settling_includes_ = settling_includes(stand_in)
            stretch_job = pool.submit(settling_part, loop_setup, header, settling_includes_, vdd,
                                      lead["restart_edge"], args.cycles, folder, False)

            # The open run's vctrl: tries of the ring alone, secant steps, then a confirm run of the whole loop
            chosen, tries, confirms = search_job.result()
            open_gain = ring_gain(tries)
            print_figures({"open_tries": len(tries), "open_confirms": len(confirms), "open_vctrl_v": chosen["vctrl"],
                           "open_ring_mhz": chosen["rate"] / 1e6, "open_rate_error_ppm": chosen["error"] * 1e6,
                           "open_creep_ppm": chosen["creep"] / (N * F_REF) * 1e6,
                           "open_gain_mhz_v": open_gain / 1e6}, 7)

            # Step the reference toward the divided edge's offset at the end of the settling stretch
            stretch, stretch_stats = stretch_job.result()
            offset = settled_offset(stretch, vdd)
            shift = STEP_SIZE if offset > 0 else -STEP_SIZE
            print_figures({"stretch_offset_ps": offset * 1e12, "reference_step_ps": shift * 1e12}, 5)

            # The judged cycles of the settling run beside the transistor runs, which share their part before the step
            judged_job = pool.submit(settling_part, loop_setup, header, settling_includes_, vdd,
                                     lead["restart_edge"], args.cycles, folder, True)
            prefix = transistor_prefix(loop_setup, header, transistors, vdd, chosen, offset, folder / "shared")
            stepped_job = pool.submit(transistor_run, loop_setup, header, transistors, vdd, chosen, offset, shift,
                                      prefix, folder / "stepped")
            unstepped_job = pool.submit(transistor_run, loop_setup, header, transistors, vdd, chosen, offset, 0.0,
                                        prefix, folder / "unstepped")
            judged, judged_stats = judged_job.result()
            stepped, stepped_first, stepped_stats = stepped_job.result()
            unstepped, unstepped_first, unstepped_stats = unstepped_job.result()

        # Settling run figures
        settling = join_waves([stretch, judged])
        write_waves(folder / "settling.txt", settling)
        ring = ring_edges(settling, lead["restart_edge"])
        settled = settled_figures(settling, ring, vdd)
        errors = compared_errors(settling, vdd, args.cycles)
        natural = float(errors[0])
        print_figures({"restart_error_ps": natural * 1e12, "settling_cycles": args.cycles}, 5)

        # Stepped run: count, window and ring edges
        ref, fb, out, stepped_errors = run_edges(stepped, vdd, stepped_first)
        checked = stepped_figures(ref, fb, out, stepped_errors)
        unstepped_ref, _, _, unstepped_errors = run_edges(unstepped, vdd, unstepped_first)
        checked["unstepped_first_error_ps"] = unstepped_errors[0] * 1e12
        checked["unstepped_last_error_ps"] = unstepped_errors[-1] * 1e12

        # Static phase error from the charge of every cycle of both transistor runs
        window = (unstepped["time"] >= unstepped_ref[0]) & (unstepped["time"] <= unstepped_ref[-1])
        run_vctrl = float(np.mean(unstepped["v(xcore.vctrl)"][window]))
        static_icp = 0.5 * (np.interp(run_vctrl, pump["vctrl"], pump["up_a"][0])
                            + np.interp(run_vctrl, pump["vctrl"], pump["dn_a"][0]))
        spe = transistor_spe([(stepped, ref, stepped_errors), (unstepped, unstepped_ref, unstepped_errors)],
                             passives, float(static_icp))
        spe["spe_static_icp_ua"] = float(static_icp) * 1e6

        # Difference of the two runs against the model from the open run's ring
        plate_start = float(np.interp(unstepped_ref[0] - 2e-9, unstepped["time"],
                                      unstepped["v(xcore.xfilter.plate)"]))
        plate_move = plate_difference(stepped, unstepped, unstepped_ref)
        model = load_model()
        corner = open_corner(model, loop_setup, taps, passives, pump, band, chosen, open_gain)
        agreement, measured, modelled = step_agreement(model, corner, band, trim, stepped_errors,
                                                       unstepped_errors, shift, plate_start, plate_move)
        np.savetxt(folder / "step_difference.txt", np.column_stack([measured, modelled]),
                   header="transistors_s model_s, stepped minus unstepped phase error at each compared edge")
        checked.update(agreement)
        checked["power_mw"] = measure.supply_power(unstepped["time"], unstepped["i(vdd)"], vdd, unstepped_ref[0],
                                                   unstepped_ref[-1]) * 1e3
        checked["transistor_vctrl_v"] = run_vctrl
        checked["transistor_steps_per_cycle"] = (T_REF / N) / float(np.max(np.diff(unstepped["time"][window])))

        # Lock: the settling run settles, the stepped run holds, and the difference corrects as the model does
        locked = bool(settled["settled"]) and transistor_locked(checked)
        schematic_spur = settled.pop("spur_dbc")
        figures = {"locked": int(locked), **spe, **settled, "spur_schematic_dbc": schematic_spur, **checked}
        if drawn(["pfd", "charge_pump"]):
            figures["spur_dbc"] = schematic_spur
        else:
            log("no spur_dbc: the pfd and charge_pump netlists are schematics, not extracted layouts")
        print_figures(figures, 5)

        # Analysis times, which ngspice logs as wall time
        def analysis_min(*stats):
            return sum(entry.get("analysis_s", 0.0) for entry in stats) / 60

        print_figures({
            "settling_analysis_min": analysis_min(stretch_stats, judged_stats),
            "open_analysis_min": analysis_min(lead["stats"], *(entry["stats"] for entry in tries + confirms)),
            "transistor_analysis_min": analysis_min(prefix["stats"], stepped_stats, unstepped_stats)}, 4)

        # Compare the model with the settling run's own acquisition, printed apart
        corner = model_corner(model, loop_setup, taps, passives, pump, counts, band, natural)
        (folder / "corner.json").write_text(json.dumps(corner.to_dict(), indent=1) + "\n")
        modelled = np.asarray(model.acquisition(corner, band, trim, n=N, phase_error_s=natural,
                                                vctrl0=taps["vmid"],
                                                boost_cycles=SYNC_EDGE + BOOST_EDGES - RESTART_EDGE,
                                                cycles=errors.size), dtype=float)
        np.savetxt(folder / "step_response.txt", np.column_stack([errors, modelled]), header="settling_s model_s")
        print(f"settling_step_error_pct = {measure.step_error_pct(modelled, errors):.4g}", flush=True)
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"loop: FAILED: {error}", flush=True)
        return 1

    print(f"bench_cpu_min = {(cpu_seconds() - cpu_start) / 60:.2f}")
    log(f"wall time {(time.time() - wall_start) / 60:.1f} min")
    if args.require_lock and not locked:
        print("loop: FAILED: the loop is not locked (locked = 0)", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
