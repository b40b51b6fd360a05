"""Phase-domain loop model"""

import argparse
import math
import sys
from dataclasses import dataclass, field

import numpy as np

from .cal_table import KG
from .model_corner import BANDS, F_REF, T_REF, Corner, CornerError
from .model_gain import (TRIM_CYCLES, LoopGain, ModelError, nominal_gain, step_response,
                         straight_count_difference)
from .model_loop import LATE_S, Controls, Cycle, Loop

__all__ = [
    "BANDS", "F_REF", "T_REF", "KG", "LATE_S", "Corner", "CornerError", "ModelError", "LoopGain",
    "Controls", "Cycle", "Loop", "Calibration", "acquisition", "calibrate", "curve_count", "loop_figures",
    "step_response", "straight_count_difference",
]

SEARCH_CYCLES = 32


# Calibration

@dataclass
class Calibration:
    band: int = None
    trim: int = None
    c1: int = None
    c2: int = None
    retried: bool = False
    fail: str = None
    steps: list = field(default_factory=list)
    n: int = None


class _Timeout(Exception):
    """A count window that never closed."""


def calibrate(count, n, table=None):
    """Band search and trim as the logic runs them, from count(band, tap, cycles).

    A count of None is a window that never closed.
    """
    table = KG if table is None else table
    result = Calibration(n=n)

    def take(band, tap, cycles):
        value = count(band, tap, cycles)
        if value is None:
            result.steps.append((band, tap, cycles, None))
            raise _Timeout
        value = int(value)
        result.steps.append((band, tap, cycles, value))
        return value

    try:
        # Band search at vmid
        band = 0
        for bit in (4, 2, 1):
            if take(band | bit, "mid", SEARCH_CYCLES) <= SEARCH_CYCLES:
                band |= bit
        here = take(band, "mid", SEARCH_CYCLES)
        if band < BANDS - 1:
            faster = take(band + 1, "mid", SEARCH_CYCLES)
            if abs(faster - SEARCH_CYCLES) < abs(here - SEARCH_CYCLES):
                band += 1
        result.band = band

        # Trim counts, with one retry on the target's side
        c1 = take(band, "low", TRIM_CYCLES)
        c2 = take(band, "high", TRIM_CYCLES)
        if not c1 <= TRIM_CYCLES <= c2:
            neighbour = band + 1 if c2 < TRIM_CYCLES else band - 1
            result.c1, result.c2 = c1, c2
            if not 0 <= neighbour < BANDS:
                result.fail = "no_band"
                return result
            result.retried = True
            band = result.band = neighbour
            c1 = take(band, "low", TRIM_CYCLES)
            c2 = take(band, "high", TRIM_CYCLES)
            if not c1 <= TRIM_CYCLES <= c2:
                result.c1, result.c2 = c1, c2
                result.fail = "no_band"
                return result
        result.c1, result.c2 = c1, c2
    except _Timeout:
        result.fail = "count_timeout"
        return result

    # Trim from the count difference and the curvature table
    difference = c2 - c1
    if difference <= 0:
        result.fail = "no_band"
        return result
    position = min(7, (8 * (TRIM_CYCLES - c1)) // difference)
    trim = (table[position] + 2 * difference) // (4 * difference)
    result.trim = trim
    if not 1 <= trim <= 31:
        result.fail = "trim_range"
    return result


def curve_count(corner, n, ring_scale=1.0):
    """count(band, tap, cycles) from the corner's curves: floor of f * cycles * 20 ns / n."""
    def count(band, tap, cycles):
        frequency = ring_scale * float(corner.curve(band)(corner.tap(tap)))
        # Round first so that a frequency of exactly n x 50 MHz counts exactly
        return math.floor(round(frequency * cycles / (n * F_REF), 9))
    return count


# Loop figures

def loop_figures(corner, n, calibration, ring_scale=1.0):
    """Crossover and margins at the lock voltage of N, from the band curve's local slope there."""
    if calibration.fail is not None:
        raise ModelError(f"N = {n}: calibration failed ({calibration.fail}), the loop has no figures")
    curve = corner.curve(calibration.band)
    target = n * F_REF / ring_scale
    vlock = curve.voltage(target)
    if vlock is None:
        raise ModelError(f"N = {n}: band {calibration.band} does not reach {target / 1e6:.1f} MHz "
                         f"on its curve at corner {corner.name}")
    slope = ring_scale * float(curve.slope(vlock))
    up, dn = corner.near_lock_current(calibration.trim, vlock)
    icp = 0.5 * (up + dn)
    values = corner.filter
    gain = LoopGain(icp, 2 * np.pi * slope, values["r1"], values["c1"], values["c2"], n)
    figures = gain.figures()
    figures.update({"vlock": vlock, "icp_ua": icp * 1e6, "gain_mhz_v": slope / 1e6})
    return figures


# Acquisition

def acquisition(corner, band, trim, n=20, phase_error_s=2e-9, vctrl0=None, boost_cycles=64, cycles=125,
                ring_scale=1.0):
    """Phase error (fb minus ref) at each reference edge after the loop closes.

    The loop closes on reference edge 0 with the divided edge phase_error_s after it (at the ring rate of
    vctrl0), vctrl and C1's plate start at vctrl0 (vmid when None), and the first boost_cycles compared edges
    run boosted. ring_scale is the ring's rate in the closed loop over that of the band curve at the same vctrl.
    A reference edge with no divided edge within half a period gives NaN.
    """
    loop = Loop(corner, n=n, ring_scale=ring_scale, vctrl0=vctrl0, phase0_s=phase_error_s)

    # Keep the divided edge that came before the close when DN leads
    edges = [phase_error_s] if phase_error_s < 0 else []
    for k in range(cycles + 1):
        controls = Controls(hold=False, boost=k < boost_cycles, band=band, trim=trim, n=n)
        edges += [k * T_REF + t for t in loop.step(controls).div_edges]
    edges = np.array(edges)

    # Pair each reference edge with its nearest divided edge
    errors = np.full(cycles, np.nan)
    if edges.size:
        for k in range(cycles):
            nearest = edges[np.argmin(np.abs(edges - k * T_REF))]
            if abs(nearest - k * T_REF) < T_REF / 2:
                errors[k] = nearest - k * T_REF
    return errors


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m soncorepll.model",
                                     description="Calibrated loop figures of one corner for N = 12 to 20")
    parser.add_argument("corner", help="corner file (JSON)")
    args = parser.parse_args(argv)
    try:
        corner = Corner.load(args.corner)
    except CornerError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # Print the nominal loop for reference
    nominal = nominal_gain()
    figures = nominal.figures()
    print(f"corner {corner.name}, vdd {corner.vdd} V, nominal loop: bw {figures['bw_mhz']:.2f} MHz, "
          f"pm {figures['pm_deg']:.1f} deg")

    print(f"{'n':>3} {'band':>4} {'trim':>4} {'bw_mhz':>7} {'pm_deg':>7} {'f3db_mhz':>8} {'pm_delay_deg':>12}"
          f" {'vlock':>6}")
    failures = 0
    for n in range(12, 21):
        calibration = calibrate(curve_count(corner, n), n)
        try:
            figures = loop_figures(corner, n, calibration)
        except ModelError as error:
            failures += 1
            print(f"{n:>3} {str(calibration.band):>4} {str(calibration.trim):>4} {error}")
            continue
        print(f"{n:>3} {calibration.band:>4} {calibration.trim:>4} {figures['bw_mhz']:>7.3f} "
              f"{figures['pm_deg']:>7.2f} {figures['f3db_mhz']:>8.3f} {figures['pm_delay_deg']:>12.2f} "
              f"{figures['vlock']:>6.3f}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
