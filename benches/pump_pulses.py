#!/usr/bin/env python3
"""soncorepll pump pulses near lock"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from soncorepll import measure  # noqa: E402
from simulate import BenchError, bits, preamble, pwl, run_ngspice, tie, ties  # noqa: E402

# Pulsed pump: one pulse or pair every 20 ns, single pulses 400 ps wide
PULSE_START = 5e-9
PULSE_SPACING = 20e-9
PULSE_WIDTH = 400e-12
PULSE_EDGE = 50e-12

# Normal pairs near lock, after aligned pairs that let the pump's bias lines settle as they do in the loop
# The fraction is the charge between two leads over Icp times their difference, since in the loop both legs fire
# every cycle and the aligned part's charge belongs to the static phase error, not to the gain.
NEAR_LEADS = [100e-12, 300e-12]
WARM_PAIRS = 3

# Boosted pairs, as (leading leg, lead), the first one a period after boost rises
# The aligned pair gives the boosted pump's offset, which each led pair's charge is taken net of. The first pair
# is repeated later at the same lead, so that a loss on the first pair after boost rises shows apart from the gain.
BOOST_PAIRS = [("up", 2e-9), (None, 0.0), ("dn", 2e-9), ("up", 2e-9)]
BOOST_RISE = PULSE_START

# Largest time steps
# The normal fractions rest on about 4 fC between two leads and moved by more than a point at 20 ps, while
# the boosted ones stayed within 0.1 point of 10 ps.
NORMAL_STEP = 10e-12
BOOSTED_STEP = 20e-12

# Charge window of a pair, and the quiet stretch before it that gives the baseline
QUIET = (-3e-9, -1e-9)
INSIDE = (-1e-9, PULSE_SPACING - 3e-9)
TAIL = INSIDE[1] + 1e-9


def pulse_points(vdd, pulses, stop):
    """PWL points for pulses given as (start, width) at half swing, with PULSE_EDGE edges."""
    points = [(0.0, 0.0)]
    for start, width in sorted(pulses):
        points += [(start - PULSE_EDGE / 2, 0.0), (start + PULSE_EDGE / 2, vdd),
                   (start + width - PULSE_EDGE / 2, vdd), (start + width + PULSE_EDGE / 2, 0.0)]
    points.append((stop + PULSE_SPACING, 0.0))
    return points


def led_pair(pulses, leading, lead, slot):
    """One pair whose leading leg starts at slot and whose other leg follows it by lead."""
    lagging = "dn" if leading == "up" else "up"
    pulses[leading].append((slot, lead + PULSE_WIDTH))
    pulses[lagging].append((slot + lead, PULSE_WIDTH))


def normal_schedule():
    """UP and DN pulses of the normal pump, the slots of its led pairs as (leg, lead, slot), and its stop."""
    count = WARM_PAIRS + 2 * len(NEAR_LEADS)
    slots = [PULSE_START + index * PULSE_SPACING for index in range(count)]
    pulses = {"up": [], "dn": []}

    # Settle on aligned pairs, then lead with each leg in turn
    for slot in slots[:WARM_PAIRS]:
        pulses["up"].append((slot, PULSE_WIDTH))
        pulses["dn"].append((slot, PULSE_WIDTH))
    near = iter(slots[WARM_PAIRS:])
    pairs = []
    for leading in ("up", "dn"):
        for lead in NEAR_LEADS:
            slot = next(near)
            led_pair(pulses, leading, lead, slot)
            pairs.append((leading, lead, slot))
    return pulses, pairs, slots[-1] + TAIL


def boosted_schedule():
    """UP and DN pulses of the boosted pump, its pairs as (leg, lead, slot), and its stop."""
    pulses = {"up": [], "dn": []}
    pairs = []
    for index, (leading, lead) in enumerate(BOOST_PAIRS):
        slot = BOOST_RISE + (index + 1) * PULSE_SPACING
        if leading is None:
            pulses["up"].append((slot, PULSE_WIDTH))
            pulses["dn"].append((slot, PULSE_WIDTH))
        else:
            led_pair(pulses, leading, lead, slot)
        pairs.append((leading, lead, slot))
    return pulses, pairs, pairs[-1][2] + TAIL


def pulse_deck(header, includes, vdd, trim, vmid, boosted=False):
    """The normal pump, or the boosted pump with boost rising a period before its first pair, into its own filter.

    Every input reaches the pump and the filter through a kit buffer.
    """
    pulses, _, stop = boosted_schedule() if boosted else normal_schedule()
    step = BOOSTED_STEP if boosted else NORMAL_STEP
    name = "boosted" if boosted else "normal"
    lines = preamble(f"soncorepll {name} pump pulses at trim {trim}", header, includes)
    lines += [f"vdd vdd 0 {vdd}", f"vbench vbench 0 {vdd}"] + ties()
    trim_bits = " ".join(bits(trim, 5))

    # Drive both legs and their complements
    for leg in ("up", "dn"):
        points = pulse_points(vdd, pulses[leg], stop)
        inverse = [(time_, vdd - value) for time_, value in points]
        lines += [f"v{leg} {leg}_src 0 {pwl(points)}",
                  f"v{leg}b {leg}b_src 0 {pwl(inverse)}",
                  f"x{leg} {leg}_src 0 0 vbench vbench {leg} sky130_fd_sc_hd__buf_2",
                  f"x{leg}b {leg}b_src 0 0 vbench vbench {leg}b sky130_fd_sc_hd__buf_2"]

    # Raise boost on the pump and the filter together
    if boosted:
        rise = [(0.0, 0.0), (BOOST_RISE - PULSE_EDGE / 2, 0.0), (BOOST_RISE + PULSE_EDGE / 2, vdd),
                (stop + PULSE_SPACING, vdd)]
        lines += [f"vboost boost_src 0 {pwl(rise)}",
                  "xboost boost_src 0 0 vbench vbench boost sky130_fd_sc_hd__buf_2"]
    boost = "boost" if boosted else tie(0)

    lines += [
        "xbias vdd 0 tie_high ibias iref vlow vmid vhigh bias",
        "rload ibias 0 30k",
        f"xpump vdd 0 iref up upb dn dnb {trim_bits} {boost} tie_high out charge_pump",
        "vmeter out vctrl 0",
        f"xfilter vdd 0 vctrl {boost} tie_low tie_low tie_low vlow vmid vhigh loop_filter",
        "cw_out out 0 10f",
        # Start the filter at vmid, since the operating point leaves vctrl floating
        f".ic v(vctrl)={vmid:.4f} v(xfilter.plate)={vmid:.4f}",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "set numdgt=15",
        "option method=trap klu",
        "save i(vmeter) v(vctrl)",
        # Stop half a step off the grid, to avoid a last step of a few zs that ngspice rejects
        f"tran 10p {stop + step / 2:.6e} 0 {step:.3e}",
        "wrdata pulses.txt i(vmeter) v(vctrl)",
        "rusage all",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pair_charges(time_, current, slots):
    """Charge into the filter over each pair's window, less the quiet current just before it."""
    charges = []
    for slot in slots:
        quiet = (time_ > slot + QUIET[0]) & (time_ < slot + QUIET[1])
        inside = (time_ >= slot + INSIDE[0]) & (time_ <= slot + INSIDE[1])
        if quiet.sum() < 2 or inside.sum() < 2:
            raise BenchError(f"the pulse record does not cover the pair at {slot * 1e9:.1f} ns")
        charge = float(np.trapezoid(current[inside] - current[quiet].mean(), time_[inside]))
        if not math.isfinite(charge):
            raise BenchError(f"the charge of the pair at {slot * 1e9:.1f} ns is not finite")
        charges.append(charge)
    return charges


def normal_fractions(time_, current, static_up, static_dn):
    """UP and DN fractions from the charge between the shortest and the longest lead of each sign."""
    _, pairs, _ = normal_schedule()
    charges = dict(zip(((leg, lead) for leg, lead, _ in pairs),
                       pair_charges(time_, current, [slot for _, _, slot in pairs])))
    short, long_ = NEAR_LEADS[0], NEAR_LEADS[-1]
    span = long_ - short
    return {"up": (charges["up", long_] - charges["up", short]) / (static_up * span),
            "dn": (charges["dn", short] - charges["dn", long_]) / (static_dn * span)}


def boosted_fractions(time_, current, boosted_up, boosted_dn):
    """Least fraction of each sign among the led boosted pairs, net of the aligned pair, and that pair's charge."""
    _, pairs, _ = boosted_schedule()
    charges = pair_charges(time_, current, [slot for _, _, slot in pairs])
    aligned = [charge for (leading, _, _), charge in zip(pairs, charges) if leading is None]
    if len(aligned) != 1:
        raise BenchError(f"the boosted schedule holds {len(aligned)} aligned pairs, 1 expected")
    offset = aligned[0]
    fractions = {"up": [], "dn": []}
    for (leading, lead, _), charge in zip(pairs, charges):
        if leading == "up":
            fractions["up"].append((charge - offset) / (boosted_up * lead))
        elif leading == "dn":
            fractions["dn"].append((offset - charge) / (boosted_dn * lead))
    return {"boost_up": min(fractions["up"]), "boost_dn": min(fractions["dn"]), "boost_offset_c": offset}


def read_current(path):
    try:
        waves = measure.read_waveforms(path)
    except measure.MeasurementError as error:
        raise BenchError(str(error)) from error
    if "time" not in waves or "i(vmeter)" not in waves:
        raise BenchError(f"{path} has no time or i(vmeter) column")
    return waves["time"], waves["i(vmeter)"]


def measure_delivered(header, includes, vdd, trim, pump, vmid, folder, boosted=True):
    """Charge of each pair into the filter over the static current times its lead, and the boosted offset.

    With boosted set to False only the normal pump's deck runs, and only up and dn are returned.
    """
    static = {key: float(np.interp(vmid, pump["vctrl"], pump[f"{key}_a"][0])) for key in
              ("up", "dn", "boost_up", "boost_dn")}

    # Run the normal pump
    run_ngspice(pulse_deck(header, includes, vdd, trim, vmid), folder / "pulses", "pulses")
    delivered = normal_fractions(*read_current(folder / "pulses/pulses.txt"), static["up"], static["dn"])
    if not boosted:
        return {key: float(value) for key, value in delivered.items()}

    # Run the boosted pump in a deck of its own
    run_ngspice(pulse_deck(header, includes, vdd, trim, vmid, boosted=True), folder / "boosted", "boosted")
    delivered.update(boosted_fractions(*read_current(folder / "boosted/pulses.txt"),
                                       static["up"] + static["boost_up"], static["dn"] + static["boost_dn"]))
    return {key: float(value) for key, value in delivered.items()}
