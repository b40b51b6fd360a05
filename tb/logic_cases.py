#!/usr/bin/env python3
"""Synthetic corners for the logic bench"""

import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# Corner shifts of the ring, pump and filter
CORNERS = {
    "tt": {"vdd": 1.80, "temp": 27, "speed": 1.00, "pump": 1.00, "r1": 1.00, "c1": 1.00},
    "ss": {"vdd": 1.71, "temp": 125, "speed": 0.80, "pump": 0.80, "r1": 1.25, "c1": 1.08},
    "ff": {"vdd": 1.89, "temp": -40, "speed": 1.15, "pump": 1.25, "r1": 0.80, "c1": 0.92},
}

BAND_CENTRE_HZ = 520e6
BAND_RATIO = 1.15
VCTRL = [round(0.40 + 0.05 * i, 3) for i in range(19)]


def band_curve(band, speed, vmid):
    """A sublinear band curve, steepest below vmid, as the ring's measured curves are."""
    centre = speed * BAND_CENTRE_HZ * BAND_RATIO ** band
    return [round(centre * (1 + 0.30 * math.tanh((v - vmid) / 0.30))) for v in VCTRL]


def corner(name, shift):
    scale = shift["vdd"] / 1.8
    taps = {"vlow": round(0.60 * scale, 4), "vmid": round(0.78 * scale, 4), "vhigh": round(1.10 * scale, 4)}
    trims = list(range(1, 32))
    unit = 1.25e-6 * shift["pump"]
    legs = [[trim * unit, trim * unit] for trim in trims]
    boost = [[3 * trim * unit, 3 * trim * unit] for trim in trims]
    return {
        "generated_by": "python3 tb/logic_cases.py",
        "corner": name, "process": name, "vdd": shift["vdd"], "temp": shift["temp"],
        "taps": taps,
        "bands": [{"band": band, "vctrl": VCTRL, "freq_hz": band_curve(band, shift["speed"], taps["vmid"])}
                  for band in range(8)],
        "pump": {"vctrl": [0.4, 1.3], "trim": trims, "up_a": legs, "dn_a": legs,
                 "boost_up_a": boost, "boost_dn_a": boost,
                 "delivered": {str(trim): {**dict.fromkeys(("up", "dn", "boost_up", "boost_dn"), 1.0),
                                           "boost_offset_c": 0.0} for trim in trims}},
        "filter": {"r1": 14.0e3 * shift["r1"], "c1": 22.8e-12 * shift["c1"], "c2": 1.52e-12 * shift["c1"],
                   "r1b": 14.0e3 * shift["r1"]},
        "restart_lag_s": 0.5e-9,
    }


def main():
    for name, shift in CORNERS.items():
        path = CASES / f"logic_corner_{name}.json"
        # Keep generated_by on the first line
        text = json.dumps(corner(name, shift), indent=1)
        path.write_text("{" + text[1:].lstrip() + "\n")
        print(f"logic_cases: wrote {path.relative_to(ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
