"""Shared pieces of the soncorepll benches"""

import math
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from soncorepll import measure  # noqa: E402

CELLS = ["bias", "charge_pump", "loop_filter", "ring_vco", "clock_buffer", "ref_buffer", "pfd",
         "div23_cell", "divider_control"]
SPICEINIT = ROOT / "benches/blocks/.spiceinit"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
CORNERS = {"tt": ("tt", 1.8, 27), "ss": ("ss", 1.71, 125), "ff": ("ff", 1.89, -40)}
N_RING = 20

# Ring run lengths in seconds, longer for the slow bands
POINT_TIME = [32e-9, 30e-9, 28e-9, 26e-9, 24e-9, 23e-9, 22e-9, 21e-9]
SETTLE_TIME = 15e-9
MAX_STEP = 25e-12

FAILURE_MARKERS = ("aborted", "Timestep too small", "Error on line", "could not find a valid modelname",
                   "Unknown subckt", "unknown subckt", "no such vector", "Error:", "IC on non-existent node")

# Lines after a singular matrix that show the operating point found by stepping
STEPPING_DONE = re.compile(r"^Note: (True gmin|Dynamic gmin|Source) stepping completed")


class BenchError(Exception):
    """A simulation, a measurement or the model failed."""


def log(message):
    print(f"{Path(sys.argv[0]).stem or 'bench'}: {message}", flush=True)


def point_frequency(time_s, wave, level, start, end):
    """Frequency from the rising edges within [start, end], and its drift in percent.

    The drift compares the mean frequency of the window's first half with that of its second half, so the
    step-to-step scatter of single periods does not count.
    """
    rising = measure.edges(time_s, wave, level)
    kept = rising[(rising >= start) & (rising <= end)]
    if kept.size < 3:
        raise BenchError(f"{kept.size} rising edges between {start * 1e9:g} and {end * 1e9:g} ns, 3 needed")
    middle = (kept.size - 1) // 2
    frequency = (kept.size - 1) / (kept[-1] - kept[0])
    first = middle / (kept[middle] - kept[0])
    second = (kept.size - 1 - middle) / (kept[-1] - kept[middle])
    drift = 100.0 * abs(second - first) / frequency
    return float(frequency), float(drift)


def finite_number(name, text):
    """A printed value as a float, failing on a garbled or infinite one."""
    try:
        value = float(text)
    except ValueError as error:
        raise BenchError(f"{name} is not a number: {text}") from error
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite: {text}")
    return value


def read_values(text, names):
    """Pick 'name = value' lines that a deck printed, failing on a missing or garbled one."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line)
        if match and match.group(1) in names:
            values[match.group(1)] = finite_number(match.group(1), match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"no value for {', '.join(missing)}")
    return values


def read_table(path, columns):
    """Read a wrdata file with vector names into arrays, failing on a garbled one."""
    try:
        waves = measure.read_waveforms(path)
    except measure.MeasurementError as error:
        raise BenchError(str(error)) from error
    missing = [name for name in columns if name not in waves]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")
    return waves


# Netlists and headers

class Setup:
    """Models, netlists and conditions of one run of the bench."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = folder
        process, vdd, temp = CORNERS.get(corner, (corner, 1.8, 27))
        self.process = os.environ.get("SIGNOFF_PROCESS") or process
        self.vdd = float(os.environ.get("SIGNOFF_VDD") or vdd)
        self.temp = float(os.environ.get("SIGNOFF_TEMP") or temp)
        header = os.environ.get("SIGNOFF_HEADER") or str(ROOT / f"build/header/{corner}.spice")
        self.header_path = Path(header)
        if os.environ.get("SIGNOFF_NETLIST"):
            self.includes = [Path(os.environ["SIGNOFF_NETLIST"])]
        else:
            self.includes = [ROOT / f"build/xschem/{cell}.spice" for cell in CELLS]
        self.includes.append(ROOT / "spice/divider.spice")
        for path in [self.header_path] + self.includes + [SPICEINIT]:
            if not path.is_file():
                raise BenchError(f"missing {path}")
        self.header_text = self.header_path.read_text()
        self.headers = {}

    def header(self, temp, vdd):
        """A copy of the model header at one temperature and supply, written into the run folder."""
        key = (temp, vdd)
        if key not in self.headers:
            lines = [line for line in self.header_text.splitlines()
                     if not re.match(r"^\s*\.temp\b", line, re.I) and not re.match(r"^\s*\.param\s+vdd\s*=", line, re.I)]
            lines += [f".temp {temp:g}", f".param vdd={vdd:g}"]
            name = f"header_{temp:g}C_{vdd:g}V.spice".replace("-", "m")
            path = self.folder / name
            path.write_text("\n".join(lines) + "\n")
            self.headers[key] = path
        return self.headers[key]

    def preamble(self, title, temp, vdd):
        lines = [title, f'.include "{self.header(temp, vdd)}"']
        lines += [f'.include "{path}"' for path in self.includes]
        lines += [f"vdd vdd 0 {vdd:g}", "vss vss 0 0"]
        return lines


def core_lines():
    """Instance and wire lines of the analog top, keyed by element name, continuations joined."""
    path = ROOT / "spice/soncorepll_core.spice"
    if not path.is_file():
        raise BenchError(f"missing {path}")
    elements, inside = {}, False
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "soncorepll_core":
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0] == "+" and elements:
            last = next(reversed(elements))
            elements[last] += words[1:]
        elif inside and words[0][0].lower() in "xc":
            elements[words[0]] = words[1:]
    return elements


def instance(name, rename=None, suffix=""):
    """One instance of the analog top with its nets renamed, so the bench follows the top's port order."""
    elements = core_lines()
    if name not in elements:
        raise BenchError(f"the analog top has no instance {name}")
    words = elements[name]
    rename = rename or {}
    nets = [rename.get(net, net) for net in words[:-1]]
    return f"{name}{suffix} " + " ".join(nets + [words[-1]])


def wires(nets, rename=None):
    """The analog top's wire estimates on the given nets."""
    rename = rename or {}
    lines = []
    for name, words in core_lines().items():
        if name.lower().startswith("c") and words[0] in nets:
            lines.append(f"{name} {rename.get(words[0], words[0])} 0 {words[2]}")
    return lines


def static_level(name, bit, vdd):
    """A control held at a rail through 1 kohm."""
    return [f"v{name} {name}_source 0 {vdd if bit else 0:g}", f"r{name} {name}_source {name} 1k"]


def word_levels(name, value, width, vdd):
    """Static levels of a control word's bits, name4 to name0 for a width of 5."""
    lines = []
    for bit in reversed(range(width)):
        lines += static_level(f"{name}{bit}", (value >> bit) & 1, vdd)
    return lines


def pulse_level(name, points):
    """A control through 1 kohm that follows (time, volts) pairs."""
    body = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return [f"v{name} {name}_source 0 pwl({body})", f"r{name} {name}_source {name} 1k"]


def place_spiceinit(folder):
    """Put the bench's .spiceinit in a run folder by an atomic rename.

    Runs side by side share a folder, and a plain copy truncates the file that another ngspice may be reading at
    its start, which then runs without the kit's compatibility mode and scale.
    """
    target = folder / ".spiceinit"
    text = SPICEINIT.read_bytes()
    if target.is_file() and target.read_bytes() == text:
        return
    partial = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    partial.write_bytes(text)
    os.replace(partial, target)


def run_ngspice(deck, folder, name):
    """Run one deck in its own folder, one thread, and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    place_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    started = time.time()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode}), see {name}.log")
    for marker in FAILURE_MARKERS:
        if marker in text:
            raise BenchError(f"ngspice stopped on {path}: {marker}, see {name}.log")
    if not singular_recovered(text):
        raise BenchError(f"ngspice stopped on {path}: singular matrix, see {name}.log")
    stats = statistics(text)
    log(f"{name} done in {time.time() - started:.1f} s" + (
        f", {stats['analysis_s']:.1f} s of analysis, {stats.get('points', 0):.0f} time points"
        if "analysis_s" in stats else ""))
    return text


def singular_recovered(text):
    """True when every singular-matrix warning is followed by a completed gmin or source stepping.

    The ring's off band plates hang on a resistor chain whose switches are both off at the zero starting guess,
    so the first Newton step of an operating point can be singular until gmin stepping adds its conductances.
    """
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if "singular matrix" not in line:
            continue
        following = lines[index + 1:index + 8]
        if not any(STEPPING_DONE.match(later.strip()) for later in following):
            return False
    return True


def statistics(text):
    """Transient figures that 'rusage all' prints."""
    names = {"points": "Transient timepoints", "iterations": "Transient iterations",
             "rejected": "Rejected timepoints", "analysis_s": "Total analysis time \\(seconds\\)",
             "load_s": "Transient load time", "equations": "Circuit Equations"}
    stats = {}
    for key, label in names.items():
        match = re.search(rf"^{label}\s*=\s*(\S+)", text, re.M)
        if match:
            stats[key] = float(match.group(1))
    return stats


# Deck pieces of the closed-loop and pump decks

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


def load_model():
    try:
        from soncorepll import model
    except Exception as error:  # noqa: BLE001
        raise BenchError(f"the model does not load: {error}") from error
    return model


# Ring curves

def divider_input():
    """The divider's control cell and first 2/3 cell, the load that the clock buffer's divider output drives.

    The three later cells are left out, so cell 0 divides by 2 with its modulus input low. In the runs of 16:52 UTC
    on 23 December at tt this kept every point of the eight bands within 0.0043 % of the whole chain at half of
    its CPU time (doc/notes/bench-time.md).
    """
    path = ROOT / "spice/divider.spice"
    if not path.is_file():
        raise BenchError(f"missing {path}")
    kept = {"clk0", "out0", "mod0", "in", "p0", "p1", "p2", "p3", "ext2"}
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1] == "divider":
            lines.append(" ".join([words[0], "divider_input"] + words[2:]))
        elif words[0] == "Xcontrol" or words[0].lower() == ".ends":
            lines.append(line)
        elif words[0] == "Xcell0":
            lines.append(" ".join("vss" if word == "mod1" else word for word in words))
        elif words[0].startswith("C") and words[1] in kept:
            lines.append(line)
    if not any(line.startswith("Xcell0") for line in lines) or len(lines) < 4:
        raise BenchError(f"{path} has no control cell and first 2/3 cell to load the ring with")
    return lines


_GUESS_LOCK = threading.Lock()
_GUESSES = set()


def start_lines(saved):
    """.ic lines for the divider's nodes and .nodeset lines for every other inner node of a saved state, without
    the kicked ring node."""
    lines = []
    for line in saved.splitlines():
        match = re.match(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", line)
        if not match or "." not in match.group(1) or match.group(1) == "xvco.ring1":
            continue
        value = finite_number(f"the saved state's v({match.group(1)})", match.group(2))
        kind = ".ic" if match.group(1).startswith("xdivider.") else ".nodeset"
        lines.append(f"{kind} v({match.group(1)})={value:.9g}")
    if sum(line.startswith(".ic") for line in lines) < 20 or len(lines) < 100:
        raise BenchError(f"the saved state holds {len(lines)} inner nodes, too few for a start")
    return lines


def operating_guess(setup, temp, vdd):
    """Start lines for the operating points of the ring runs at one temperature and supply, made once a process.

    From the zero starting point every operating point of a ring run failed its direct and dynamic gmin
    iterations and ended in true gmin stepping, about 1660 Newton iterations against about 4700 for the point's
    transient. From this start it takes about 870. The divider's control cell and first 2/3 cell are bistable at
    the operating point, and the ring's loaded rate differs by up to 0.05 % between their states, so they are held
    (.ic) in the state that the stepping from zero reaches, taken from band 0 at 0.85 V. Every other inner node
    gets a nodeset there, which only starts the iterations.
    """
    name = f"guess_{temp:g}C_{vdd:g}V".replace("-", "m")
    path = setup.folder / name / "start.spice"
    with _GUESS_LOCK:
        # Remake a start left in the folder by an earlier run, which may hold another circuit's nodes
        if path in _GUESSES:
            return path
        deck = ring_deck(setup, 0, temp, vdd, [0.85])
        head, _ = deck.split(".control", 1)
        lines = [head.rstrip(), ".control", "set num_threads=1", "option method=trap klu",
                 "tran 1e-15 1e-15 0 1e-15", "wrnodev start.ic", ".endc", ".end"]
        folder = path.parent
        run_ngspice("\n".join(lines) + "\n", folder, "guess")
        start = start_lines((folder / "start.ic").read_text())
        partial = path.with_suffix(".part")
        partial.write_text("\n".join(start) + "\n")
        os.replace(partial, path)
        _GUESSES.add(path)
        return path


def ring_deck(setup, band, temp, vdd, points, step=MAX_STEP, point_time=None, start=None):
    point_time = POINT_TIME[band] if point_time is None else point_time
    lines = setup.preamble(f"soncorepll ring band {band} at {temp:g} C, {vdd:g} V", temp, vdd)

    # Hold every control at its level, with N = 20 and sync low
    lines += static_level("enable", 1, vdd) + word_levels("band", band, 3, vdd) + word_levels("n", N_RING, 5, vdd)
    lines += static_level("sync", 0, vdd) + static_level("ref_clk", 0, vdd) + static_level("out_enable", 0, vdd)

    # Drive vctrl through a source resistance and the filter's C2
    lines += [f"vcontrol control 0 {points[0]:g}", "rcontrol control vctrl 1k", "ccontrol vctrl 0 1.52p"]

    # Place the bias, the ring and its loads
    lines += [instance(name) for name in ("xbias", "xvco", "xclock")]
    lines += [instance("xdivider").rsplit(" ", 1)[0] + " divider_input"] + divider_input()
    lines += wires({"vco_out", "div_in", "div_clk", "ibias", "iref", "vlow", "vmid", "vhigh"})
    lines += ["rload_iref iref 0 60k", "cload_clk_out clk_out 0 150f"]
    if start is not None:
        lines.append(f'.include "{start}"')

    # Start every run from the operating point at its vctrl, with the ring kicked off its balanced state.
    # A staircase read 1 to 2 % off at low vctrl, because the mirrors settle slowly there. The ring's own
    # supply node still moves for about 15 ns after the start, so the count begins after that.
    lines += [
        ".ic v(xvco.ring1)=0",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap klu",
        "op",
        "let vlow_v = v(vlow)",
        "let vmid_v = v(vmid)",
        "let vhigh_v = v(vhigh)",
        "print vlow_v vmid_v vhigh_v",
        "save v(div_in) v(vctrl)",
    ]
    for index, level in enumerate(points):
        lines += [f"alter vcontrol dc = {level:g}",
                  f"tran 10p {point_time:.4e} 0 {step:.3e}",
                  f"wrdata ring_band{band}_{index}.txt v(div_in) v(vctrl)"]
    lines += ["rusage all", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ring_curve(setup, band, temp, vdd, folder, points, step=MAX_STEP, point_time=None):
    """Frequency of one band at each vctrl point, with the bias taps of its operating point."""
    point_time = POINT_TIME[band] if point_time is None else point_time
    start = operating_guess(setup, temp, vdd)
    text = run_ngspice(ring_deck(setup, band, temp, vdd, points, step, point_time, start), folder,
                       f"ring_band{band}")
    taps = read_values(text, ["vlow_v", "vmid_v", "vhigh_v"])
    measured = {}
    for index, level in enumerate(points):
        waves = read_table(folder / f"ring_band{band}_{index}.txt", ["time", "v(div_in)", "v(vctrl)"])
        if abs(float(waves["v(vctrl)"][-1]) - level) > 5e-3:
            raise BenchError(f"band {band}: vctrl is {waves['v(vctrl)'][-1]:.4f} V, not {level} V")
        try:
            measured[level] = point_frequency(waves["time"], waves["v(div_in)"], vdd / 2, SETTLE_TIME, point_time)
        except (BenchError, measure.MeasurementError) as error:
            raise BenchError(f"band {band} at {level} V: {error}") from error
    return {"band": band, "vctrl": list(points), "freq_hz": [measured[level][0] for level in points],
            "stats": statistics(text),
            "drift_pct": max(measured[level][1] for level in points),
            "taps": {"vlow": taps["vlow_v"], "vmid": taps["vmid_v"], "vhigh": taps["vhigh_v"]}}
