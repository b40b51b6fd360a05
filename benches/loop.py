#!/usr/bin/env python3
"""soncorepll closed-loop testbench"""

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from soncorepll import measure  # noqa: E402

CELLS = ["ref_buffer", "pfd", "charge_pump", "loop_filter", "ring_vco",
         "clock_buffer", "div23_cell", "divider_control", "bias"]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

F_REF = 50e6
T_REF = 1 / F_REF
N = 20
GAIN_NOMINAL = 600e6
TRIM_NOMINAL = 16

# Sequence, in seconds
T_RAMP = 20e-9
T_SYNC = 100e-9
T_RELEASE = 145e-9
T_RESTART = 150e-9
T_CLOSE = 155e-9
T_FIRST = 170e-9
BOOST_CYCLES = 64
PHASE_ERROR = 2e-9
LOCK_CYCLES = 20


class BenchError(Exception):
    """A simulation or a measurement of the bench failed."""


def log(message):
    print(f"loop: {message}", flush=True)


# Netlist sources

def sources(args):
    """Model header and cell includes for this run."""
    header = os.environ.get("SIGNOFF_HEADER") or str(ROOT / f"build/header/{args.corner}.spice")
    behavioural = set(args.behavioural)
    includes = []
    if os.environ.get("SIGNOFF_NETLIST") and not behavioural:
        includes.append(os.environ["SIGNOFF_NETLIST"])
    else:
        for cell in CELLS:
            if cell not in behavioural and cell not in ("div23_cell", "divider_control"):
                includes.append(str(ROOT / f"build/xschem/{cell}.spice"))
    if behavioural:
        includes.insert(0, str(ROOT / "benches/behavioural/common.spice"))
    for cell in sorted(behavioural - {"div23_cell", "divider_control", "divider"}):
        includes.append(str(ROOT / f"benches/behavioural/{cell}.spice"))
    if behavioural & {"div23_cell", "divider_control", "divider"}:
        includes.append(str(ROOT / "benches/behavioural/divider.spice"))
    else:
        for cell in ("div23_cell", "divider_control"):
            if not os.environ.get("SIGNOFF_NETLIST"):
                includes.append(str(ROOT / f"build/xschem/{cell}.spice"))
        includes.append(str(ROOT / "spice/divider.spice"))
    includes.append(str(ROOT / "spice/soncorepll_core.spice"))
    for path in [header] + includes:
        if not Path(path).is_file():
            raise BenchError(f"missing netlist {path}")
    return header, includes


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


def preamble(title, header, includes, vdd, ramp=False):
    lines = [title, f'.include "{header}"']
    lines += [f'.include "{path}"' for path in includes]
    lines.append(f'.include "{KIT_CELLS}"')
    lines.append(f".param divider_n={N}")
    supply = f"pwl(0 0 {T_RAMP} {vdd})" if ramp else f"{vdd}"
    lines.append(f"vdd vdd 0 {supply}")
    lines.append(f"vbench vbench 0 {supply}")
    return lines


def kit_buffer(name, source, node):
    """Drive a control from the bench through a kit buffer."""
    return [f"v{name} {name}_src 0 {source}",
            f"x{name} {name}_src 0 0 vbench vbench {node} sky130_fd_sc_hd__buf_2"]


def level(bit, vdd):
    return f"dc {vdd if bit else 0}"


def run_ngspice(deck, folder, name):
    """Run one deck in its own folder, one thread, and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    # The kit's models take W as the total width of all fingers only in this mode
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    started = time.time()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path} (exit {result.returncode}), see {name}.log")
    for marker in ("aborted", "Timestep too small", "Error on line", "could not find a valid modelname",
                   "Unknown subckt", "unknown subckt", "singular matrix"):
        if marker in text:
            raise BenchError(f"ngspice stopped on {path}: {marker}, see {name}.log")
    log(f"{name} done in {time.time() - started:.1f} s")
    return text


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


# Ring gain and pump current

def ring_deck(header, includes, vdd, band, tap):
    lines = preamble(f"soncorepll ring at band {band}, vctrl at {tap}", header, includes, vdd)
    bits = " ".join("vbench" if (band >> bit) & 1 else "0" for bit in (2, 1, 0))
    lines += [
        "xbias vdd 0 vbench ibias iref vlow vmid vhigh bias",
        "rload_iref iref 0 60k",
        f"vtap vctrl {tap} 0",
        f"xvco vdd 0 vctrl ibias {bits} vbench vco_out ring_vco",
        "xclock vdd 0 vco_out vbench clk_out div_in clock_buffer",
        "cdiv div_in 0 10f",
        "xload clk_out 0 0 vbench vbench spine sky130_fd_sc_hd__clkbuf_16",
        ".ic v(vco_out)=0",
        ".control",
        "set num_threads=1",
        "option method=trap",
        "tran 5p 80n",
        f"meas tran t_first when v(div_in)={vdd / 2} rise=5",
        f"meas tran t_last when v(div_in)={vdd / 2} rise=15",
        "let freq_hz = 10/(t_last - t_first)",
        "meas tran v_ctrl avg v(vctrl) from=20n to=60n",
        "print freq_hz v_ctrl",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pump_deck(header, includes, vdd, trim, side):
    lines = preamble(f"soncorepll pump current, {side}", header, includes, vdd)
    up, dn = (1, 0) if side == "up" else (0, 1)
    bits = " ".join("vbench" if (trim >> bit) & 1 else "0" for bit in (4, 3, 2, 1, 0))
    lines += [
        "xbias vdd 0 vbench ibias iref vlow vmid vhigh bias",
        "rload_ibias ibias 0 30k",
        f"xpump vdd 0 iref {'vbench' if up else '0'} {'0' if up else 'vbench'} "
        f"{'vbench' if dn else '0'} {'0' if dn else 'vbench'} {bits} 0 vbench out charge_pump",
        "eout out 0 vmid 0 1",
        ".control",
        "set num_threads=1",
        "op",
        "let icp_a = abs(i(eout))",
        "let vmid_v = v(vmid)",
        "let vlow_v = v(vlow)",
        "let vhigh_v = v(vhigh)",
        "print icp_a vmid_v vlow_v vhigh_v",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def characterise(header, includes, vdd, folder):
    """Pick the band nearest N x 50 MHz at vmid, then the gain there and the pump current."""
    pump = {}
    for side in ("up", "dn"):
        text = run_ngspice(pump_deck(header, includes, vdd, TRIM_NOMINAL, side), folder, f"pump_{side}")
        pump[side] = read_values(text, ["icp_a", "vmid_v", "vlow_v", "vhigh_v"])
    taps = pump["up"]

    # Search the bands as the calibration does, then try the faster neighbour
    target = N * F_REF
    bands = {}

    def frequency(band):
        if band not in bands:
            text = run_ngspice(ring_deck(header, includes, vdd, band, "vmid"), folder, f"ring_band{band}")
            bands[band] = read_values(text, ["freq_hz"])["freq_hz"]
            log(f"band {band} at vmid: {bands[band] / 1e6:.1f} MHz")
        return bands[band]

    band = 0
    for bit in (4, 2, 1):
        if frequency(band | bit) < target:
            band |= bit
    if band < 7 and abs(frequency(band + 1) - target) < abs(frequency(band) - target):
        band += 1

    ends = {}
    for tap in ("vlow", "vhigh"):
        text = run_ngspice(ring_deck(header, includes, vdd, band, tap), folder, f"ring_{tap}")
        ends[tap] = read_values(text, ["freq_hz"])["freq_hz"]
    span = taps["vhigh_v"] - taps["vlow_v"]
    gain = (ends["vhigh"] - ends["vlow"]) / span

    # Trim as the calibration sets it, from the count difference between the taps
    span_nominal = span * 1.8 / vdd
    trim = round(TRIM_NOMINAL * GAIN_NOMINAL * span_nominal / (ends["vhigh"] - ends["vlow"]))
    trim = max(1, min(31, trim))
    return {
        "band": band, "trim": trim, "gain_hz_v": gain, "bands": bands,
        "icp_up": pump["up"]["icp_a"], "icp_dn": pump["dn"]["icp_a"],
        "vmid": taps["vmid_v"], "f_low": ends["vlow"], "f_high": ends["vhigh"],
    }


# Closed loop

def reference_pwl(vdd, shift, stop):
    """50 MHz reference with 1 ns edges, moved by `shift` from the first compared edge on."""
    points = [(0.0, 0.0)]
    edge = 10e-9
    while edge < stop:
        offset = shift if edge >= T_FIRST - 1e-12 else 0.0
        rise = edge + offset
        points += [(rise, 0.0), (rise + 1e-9, vdd), (rise + T_REF / 2, vdd), (rise + T_REF / 2 + 1e-9, 0.0)]
        edge += T_REF
    body = " ".join(f"{point[0]:.6e} {point[1]:g}" for point in points)
    return f"pwl({body})"


def loop_deck(header, includes, vdd, setup, shift, stop, closed, waveform, fine_from):
    lines = preamble(f"soncorepll closed loop at N = {N}", header, includes, vdd, ramp=True)
    band_bits = [(setup["band"] >> bit) & 1 for bit in (2, 1, 0)]
    trim_bits = [(setup["trim"] >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    n_bits = [(N >> bit) & 1 for bit in (4, 3, 2, 1, 0)]
    t_boost_off = T_CLOSE + BOOST_CYCLES * T_REF

    # Reference through 50 ohm and a pad estimate
    lines += [f"vref ref_src 0 {reference_pwl(vdd, shift, stop)}",
              "rref ref_src ref_in 50",
              "cpad ref_in 0 200f"]

    # Controls through kit buffers
    static = {f"n{4 - i}": bit for i, bit in enumerate(n_bits)}
    static.update({f"band{2 - i}": bit for i, bit in enumerate(band_bits)})
    static.update({f"trim{4 - i}": bit for i, bit in enumerate(trim_bits)})
    static.update({"enable": 1, "out_enable": 1, "preset_low": 0, "preset_high": 0})
    for name, bit in static.items():
        lines += kit_buffer(name, level(bit, vdd), name)
    edge = 0.2e-9
    lines += kit_buffer("preset_mid", f"pwl(0 {vdd} {T_RELEASE} {vdd} {T_RELEASE + edge} 0)", "preset_mid")
    # Let the divider run before the hold, so that it stops in a known state
    lines += kit_buffer("sync", f"pwl(0 0 {T_SYNC} 0 {T_SYNC + edge} {vdd} {T_RELEASE} {vdd} {T_RELEASE + edge} 0)",
                        "sync")
    if closed:
        lines += kit_buffer("hold", f"pwl(0 {vdd} {T_CLOSE} {vdd} {T_CLOSE + edge} 0)", "hold")
    else:
        lines += kit_buffer("hold", level(1, vdd), "hold")
    lines += kit_buffer("boost", f"pwl(0 {vdd} {t_boost_off} {vdd} {t_boost_off + edge} 0)", "boost")

    # Core and its load: the spine's clock buffer behind 1 mm of met3
    lines += [
        "xcore vdd 0 ref_in clk_out ref_clk div_clk late n4 n3 n2 n1 n0 band2 band1 band0",
        "+ trim4 trim3 trim2 trim1 trim0 boost preset_low preset_mid preset_high hold sync out_enable enable",
        "+ soncorepll_core",
        "cwire_near clk_out 0 75f",
        "rwire clk_out spine_in sky130_fd_pr__res_generic_m3 W=0.3 L=1000",
        "cwire_far spine_in 0 75f",
        "xspine spine_in 0 0 vbench vbench spine sky130_fd_sc_hd__clkbuf_16",
        "cspine spine 0 50f",
        "cref_clk ref_clk 0 20f",
        "clate late 0 5f",
    ]

    # Finer steps over the measured cycles
    if fine_from is not None:
        lines += [f"vfine fine 0 pulse(0 1m {fine_from:.6e} 5p 5p 0 10p)", "rfine fine 0 1meg"]

    lines += [
        # Start from a supply ramp, since the operating point of the whole loop does not converge at ff
        f".ic v(xcore.vctrl)={setup['vmid']:.4f} v(xcore.xfilter.plate)={setup['vmid']:.4f} v(xcore.xvco.ring1)=0",
        ".control",
        "set num_threads=1",
        "set numdgt=15",
        "set wr_singlescale",
        "set wr_vecnames",
        "option method=trap klu",
        "save v(xcore.ref_pfd) v(div_clk) v(clk_out) v(xcore.vctrl) i(vdd)",
        f"tran 20p {stop:.6e} 0 20p uic",
        f"wrdata {waveform} v(xcore.ref_pfd) v(div_clk) v(clk_out) v(xcore.vctrl) i(vdd)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def initial_error(waves, vdd):
    """Phase error of the first compared edge pair, from an open-loop run."""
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


def loop_figures(waves, vdd):
    time_ = waves["time"]
    ref = measure.edges(time_, waves["v(xcore.ref_pfd)"], vdd / 2)
    fb = measure.edges(time_, waves["v(div_clk)"], vdd / 2)
    out = measure.edges(time_, waves["v(clk_out)"], vdd / 2)
    state = measure.lock_state(ref, fb, cycles=LOCK_CYCLES)
    start, stop = ref[-LOCK_CYCLES - 1], ref[-1]
    locked_out = out[(out >= start) & (out < stop)]
    period = T_REF / N
    figures = {
        "locked": int(state["locked"]),
        "lock_count": state["count"],
        "lock_worst_ps": state["worst"] * 1e12,
        "lock_drift_ps": state["drift"] * 1e12,
        "spe_ps": abs(measure.static_phase_error(ref, fb, LOCK_CYCLES)) * 1e12,
        "spe_signed_ps": measure.static_phase_error(ref, fb, LOCK_CYCLES) * 1e12,
        "tie_pp_ps": measure.tie_peak_to_peak(locked_out, period) * 1e12,
        "spur_dbc": measure.spur_dbc(locked_out, period, F_REF),
        "power_mw": measure.supply_power(time_, waves["i(vdd)"], vdd, start, stop) * 1e3,
        "out_edges": locked_out.size,
    }
    return figures


def main():
    parser = argparse.ArgumentParser(description="soncorepll closed loop at N = 20")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--behavioural", default="", help="comma-separated cells to replace by stand-ins")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--settle-us", type=float, default=2.5, help="closed-loop time after the loop closes")
    args = parser.parse_args()
    args.behavioural = [cell for cell in args.behavioural.split(",") if cell]
    unknown = set(args.behavioural) - set(CELLS) - {"divider"}
    if unknown:
        raise SystemExit(f"loop: unknown cells {', '.join(sorted(unknown))}")

    folder = Path(args.dir or ROOT / f"build/loop/{args.corner}").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD") or {"tt": 1.8, "ss": 1.71, "ff": 1.89}.get(args.corner, 1.8))
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu_start = cpu_start.ru_utime + cpu_start.ru_stime

    try:
        header, includes = sources(args)
        log(f"corner {args.corner}, vdd {vdd} V, stand-ins: {', '.join(args.behavioural) or 'none'}")

        # Measure the ring gain and pump current
        setup = characterise(header, includes, vdd, folder)
        log(f"band {setup['band']}, trim {setup['trim']}, gain {setup['gain_hz_v'] / 1e6:.0f} MHz/V")
        print(f"band = {setup['band']}")
        print(f"trim = {setup['trim']}")
        print(f"ring_gain_mhz_v = {setup['gain_hz_v'] / 1e6:.2f}")
        print(f"icp_up_ua = {setup['icp_up'] * 1e6:.3f}")
        print(f"icp_dn_ua = {setup['icp_dn'] * 1e6:.3f}")
        print(f"f_vmid_mhz = {setup['bands'][setup['band']] / 1e6:.2f}")
        print(f"f_vlow_mhz = {setup['f_low'] / 1e6:.2f}")
        print(f"f_vhigh_mhz = {setup['f_high'] / 1e6:.2f}")

        # Find the natural error of the first edge pair, then set it to 2 ns
        stop_open = T_FIRST + 30e-9
        deck = loop_deck(header, includes, vdd, setup, 0.0, stop_open, False, "open.txt", None)
        run_ngspice(deck, folder, "open")
        natural = initial_error(measure.read_waveforms(folder / "open.txt"), vdd)
        shift = natural - PHASE_ERROR
        log(f"natural first error {natural * 1e12:.0f} ps, reference moved by {shift * 1e12:.0f} ps")

        # Close the loop in boost and let it settle
        stop = T_CLOSE + args.settle_us * 1e-6
        fine_from = stop - (LOCK_CYCLES + 1) * T_REF
        deck = loop_deck(header, includes, vdd, setup, shift, stop, True, "loop.txt", fine_from)
        lock_start = resource.getrusage(resource.RUSAGE_CHILDREN)
        run_ngspice(deck, folder, "loop")
        lock_end = resource.getrusage(resource.RUSAGE_CHILDREN)
        waves = measure.read_waveforms(folder / "loop.txt")
        print(f"initial_error_ps = {initial_error(waves, vdd) * 1e12:.1f}")
        figures = loop_figures(waves, vdd)
    except (BenchError, measure.MeasurementError, OSError) as error:
        print(f"loop: FAILED: {error}", flush=True)
        return 1

    # The spur row is judged with the drawn PFD and pump only
    schematic_spur = figures.pop("spur_dbc")
    print(f"spur_schematic_dbc = {schematic_spur:.4g}")
    if drawn(["pfd", "charge_pump"]):
        figures["spur_dbc"] = schematic_spur
    else:
        log("no spur_dbc: the pfd and charge_pump netlists are schematics, not extracted layouts")

    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    lock_cpu = (lock_end.ru_utime + lock_end.ru_stime) - (lock_start.ru_utime + lock_start.ru_stime)
    total_cpu = lock_end.ru_utime + lock_end.ru_stime - cpu_start
    print(f"lock_cpu_min = {lock_cpu / 60:.2f}")
    print(f"bench_cpu_min = {total_cpu / 60:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
