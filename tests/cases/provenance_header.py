"""Corner header of the provenance test tree"""
import os

CORNERS = {"tt": ("tt", 1.8, 27), "ss": ("ss", 1.71, 125)}


def header(corner):
    process, vdd, temp = CORNERS[corner]
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "models")
    lines = [f"* {corner}", f".include {kit}/top_{process}.spice", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"
