#!/usr/bin/env python3
"""Corner header for block testbenches run outside signoff."""
import os
import sys

CORNERS = {
    "tt": ("tt", "nom", "nom", "typical", 1.8, 27),
    "ss": ("ss", "high", "high", "high", 1.71, 125),
    "ff": ("ff", "low", "low", "low", 1.89, -40),
    "ss_cold": ("ss", "high", "high", "high", 1.71, -40),
    "ff_hot": ("ff", "low", "low", "low", 1.71, 125),
}


def header(corner):
    process, res, cap, rescap, vdd, temp = CORNERS[corner]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    lines = [f"* {corner}"]
    for name in ("MC_MM_SWITCH", "MC_PR_SWITCH"):
        lines.append(f".param {name}=0")
    for name in ("corner_factor", "process_mc_factor", "mismatch_factor"):
        lines.append(f".param {name}=1")
    continuous = [f"parameters_fet_{process}", f"parameters_res_{res}", f"parameters_cap_{cap}",
                  "models_global", "models_fet", "models_bjt", "models_diodes",
                  "models_resistors", "models_capacitors"]
    lines += [f".include {kit}/continuous/{name}.spice" for name in continuous]
    lines.append(f".include {kit}/corners/{process}.spice")
    lines.append(f".include {kit}/corners/{process}/specialized_cells.spice")
    lines.append(f".include {kit}/rescap/res_{rescap}__cap_{rescap}.spice")
    lines.append(f".include {kit}/rescap/res_{rescap}__cap_{rescap}__lin.spice")
    lines.append(f".temp {temp}")
    lines.append(f".param vdd={vdd}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(header(sys.argv[1] if len(sys.argv) > 1 else "tt"))
