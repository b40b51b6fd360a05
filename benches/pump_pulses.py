#!/usr/bin/env python3
"""soncorepll pump pulses near lock"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from soncorepll import measure  # noqa: E402
from simulate import bits, preamble, pwl, run_ngspice, tie, ties  # noqa: E402

# Pulsed pump: one pulse or pair every 20 ns, single pulses 400 ps wide, boosted pairs led by each lead
PULSE_START = 5e-9
PULSE_SPACING = 20e-9
PULSE_WIDTH = 400e-12
PULSE_EDGE = 50e-12
PULSE_LEADS = [1e-9, 2e-9]

# Normal pairs near lock, after aligned pairs that let the pump's bias lines settle as they do in the loop
# The fraction is the charge between two leads over Icp times their difference, since in the loop both legs fire
# every cycle and the aligned part's charge belongs to the static phase error, not to the gain.
NEAR_LEADS = [100e-12, 300e-12]
WARM_PAIRS = 6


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
    count = max(WARM_PAIRS + 2 * len(NEAR_LEADS), 2 * len(PULSE_LEADS))
    slots = [PULSE_START + index * PULSE_SPACING for index in range(count)]
    normal = {"up": [], "dn": []}
    boosted = {"up": [], "dn": []}

    # Settle the normal pump on aligned pairs, then lead with each leg in turn
    for slot in slots[:WARM_PAIRS]:
        normal["up"].append((slot, PULSE_WIDTH))
        normal["dn"].append((slot, PULSE_WIDTH))
    near = slots[WARM_PAIRS:]
    for index, lead in enumerate(NEAR_LEADS):
        for leading, lagging, slot in (("up", "dn", near[index]), ("dn", "up", near[len(NEAR_LEADS) + index])):
            normal[leading].append((slot, lead + PULSE_WIDTH))
            normal[lagging].append((slot + lead, PULSE_WIDTH))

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

    # Take the normal fractions from the charge between the shortest and the longest lead
    near = slots[WARM_PAIRS:]
    pairs = len(NEAR_LEADS)
    span = NEAR_LEADS[-1] - NEAR_LEADS[0]
    up_gain = charge("normal", near[pairs - 1]) - charge("normal", near[0])
    dn_gain = charge("normal", near[pairs]) - charge("normal", near[2 * pairs - 1])
    delivered = {"up": up_gain / (static["up"] * span), "dn": dn_gain / (static["dn"] * span)}
    count = len(PULSE_LEADS)
    delivered["boost_up"] = float(np.mean([charge("boosted", slots[index]) / (boosted_up * lead)
                                           for index, lead in enumerate(PULSE_LEADS)]))
    delivered["boost_dn"] = float(np.mean([-charge("boosted", slots[count + index]) / (boosted_dn * lead)
                                           for index, lead in enumerate(PULSE_LEADS)]))
    return {key: float(value) for key, value in delivered.items()}
