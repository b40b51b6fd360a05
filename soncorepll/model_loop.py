"""Reference-cycle time step of the loop"""

import math
from dataclasses import dataclass, field

import numpy as np

from .model_corner import T_REF

LATE_S = 1.5e-9
SUBSTEP_S = 0.25e-9


@dataclass
class Controls:
    enable: bool = True
    hold: bool = True
    sync: bool = False
    boost: bool = False
    preset: str = None
    band: int = 0
    trim: int = 16
    n: int = 20


@dataclass
class Cycle:
    div_edges: list = field(default_factory=list)
    late: bool = False
    vctrl: float = 0.0
    phase_error_s: float = None
    pumped_s: float = 0.0


class Loop:
    """PFD, pump, filter, ring and divider advanced one reference period at a time.

    The reference edge of step k is at k * T_REF. The filter is solved exactly for a constant pump current,
    and the current is taken again every SUBSTEP_S while a pump leg is on, so the pump's fall-off with vctrl
    is followed.
    """

    def __init__(self, corner, n=20, ring_scale=1.0, vctrl0=None, phase0_s=0.0, hold_lag_s=0.0):
        self.corner = corner
        self.n = n
        self.ring_scale = ring_scale
        vctrl0 = corner.tap("mid") if vctrl0 is None else float(vctrl0)
        self.vctrl0 = vctrl0
        self.vc = vctrl0
        self.vp = vctrl0
        self.phase0_s = float(phase0_s)
        self.index = 0

        # Divider and detector state
        self.cycles = None
        self.up = False
        self.dn = False
        self.up_time = 0.0
        self.dn_time = 0.0
        self.sync_before = False
        self.hold_before = False

        # Divider control cell
        self.cell_hold = False
        self.stopping = False
        self.stopped = False

        # Release hold this long after the reference edge
        # hold is a register on ref_clk, so the detector always misses the edge on which it falls. The lag
        # also hides a divided edge that comes before the release.
        self.hold_lag_s = hold_lag_s

        # Filter constants
        values = corner.filter
        self.c1, self.c2 = values["c1"], values["c2"]
        self.c_total = self.c1 + self.c2
        self.c_series = self.c1 * self.c2 / self.c_total
        self.r_normal = values["r1"]
        self.r_boost = values["r1"] * values["r1b"] / (values["r1"] + values["r1b"])

    @property
    def time(self):
        return self.index * T_REF

    # Filter

    def _filter(self, vc, vp, current, resistance, dt):
        """Filter state after dt with a constant pump current into vctrl."""
        mean = (self.c1 * vp + self.c2 * vc) / self.c_total + current * dt / self.c_total
        settled = current * resistance * self.c1 / self.c_total
        across = settled + (vc - vp - settled) * math.exp(-dt / (resistance * self.c_series))
        return mean + across * self.c1 / self.c_total, mean - across * self.c2 / self.c_total

    def _filter_grid(self, vc, vp, resistance, dt):
        """vctrl over an array of times with the pump off."""
        mean = (self.c1 * vp + self.c2 * vc) / self.c_total
        return mean + (vc - vp) * np.exp(-dt / (resistance * self.c_series)) * self.c1 / self.c_total

    # Ring

    def _frequency(self, curve, vctrl):
        return self.ring_scale * curve(vctrl)

    # Segments

    def _quiet(self, curve, resistance, duration, counting):
        """Advance with no pump current. Returns the time of a divided edge, or None."""
        steps = max(2, int(math.ceil(duration / SUBSTEP_S)))
        times = np.linspace(0.0, duration, steps + 1)
        frequency = self._frequency(curve, self._filter_grid(self.vc, self.vp, resistance, times))
        cumulative = np.concatenate([[0.0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(times))])

        # Find the divided edge inside the segment
        hit = None
        if counting and self.cycles + cumulative[-1] >= self.n:
            needed = self.n - self.cycles
            i = int(np.searchsorted(cumulative, needed))
            i = min(max(i, 1), steps)
            f0, f1 = frequency[i - 1], frequency[i]
            h = times[i] - times[i - 1]
            rest = needed - cumulative[i - 1]
            hit = times[i - 1] + _solve_linear(f0, f1, h, rest)
            duration = hit

        self.vc, self.vp = self._filter(self.vc, self.vp, 0.0, resistance, duration)
        if counting:
            self.cycles = self.n if hit is not None else self.cycles + cumulative[-1]
        return hit

    def _pumped(self, curve, resistance, duration, counting, current_at):
        """Advance with a pump leg on, taking its current again at every substep."""
        elapsed = 0.0
        while elapsed < duration:
            h = min(SUBSTEP_S, duration - elapsed)

            # Take the current at the half step
            start = current_at(self.vc)
            middle_vc, _ = self._filter(self.vc, self.vp, start, resistance, 0.5 * h)
            current = current_at(middle_vc)

            # Count ring cycles by Simpson's rule
            middle_vc, _ = self._filter(self.vc, self.vp, current, resistance, 0.5 * h)
            end_vc, end_vp = self._filter(self.vc, self.vp, current, resistance, h)
            f0 = self._frequency(curve, self.vc)
            f1 = self._frequency(curve, middle_vc)
            f2 = self._frequency(curve, end_vc)
            gained = h * (f0 + 4 * f1 + f2) / 6

            if counting and self.cycles + gained >= self.n:
                tau = _solve_quadratic(f0, f1, f2, h, self.n - self.cycles)
                self.vc, self.vp = self._filter(self.vc, self.vp, current, resistance, tau)
                self.cycles = self.n
                return elapsed + tau

            self.vc, self.vp = end_vc, end_vp
            if counting:
                self.cycles += gained
            elapsed += h
        return None

    # Step

    def step(self, controls):
        """Advance exactly one reference period and return its Cycle."""
        corner = self.corner
        curve = corner.curve(controls.band)
        n = int(controls.n)
        self.n = n
        resistance = self.r_boost if controls.boost else self.r_normal
        result = Cycle(vctrl=self.vc)
        detector = controls.enable and not controls.hold
        preset = controls.preset
        if preset is not None:
            self.vc = self.vp = corner.tap(preset)

        # Place the first divided edge from the starting phase error
        if self.cycles is None:
            frequency = self._frequency(curve, self.vc)
            if self.phase0_s >= 0:
                self.cycles = n - frequency * self.phase0_s
            else:
                self.cycles = -frequency * self.phase0_s
                self.dn, self.dn_time = True, self.time + self.phase0_s
            self.cycles = min(max(self.cycles, 0.0), float(n))

        # Reference edge
        released = detector and self.hold_before
        if not detector or released:
            self.up = self.dn = False
        elif self.dn:
            result.phase_error_s = self.dn_time - self.time
            self.up = self.dn = False
            self._pair_offset(controls)
        else:
            if not self.up:
                self.up_time = self.time
            self.up = True
        up_at_edge = self.up
        pulse_from = 0.0 if self.up else None

        # A lower N can leave the count past its end, so the edge then comes at once.
        self.cycles = min(self.cycles, n - 1e-9)

        # Sample sync into the control cell
        # The cell takes sync on this edge, so the divider restarts on the edge after the one where sync
        # falls. A rising hold stops the chain at the end of the cycle that is running two input periods
        # later, and a hold that falls before that cycle ends leaves the chain running with no restart.
        sampled = controls.enable and self.sync_before
        restart = controls.enable and self.cell_hold and self.stopped and not sampled
        stop_at = None
        if sampled and not self.cell_hold:
            stop_at = 2.0 / self._frequency(curve, self.vc)
        if not sampled:
            self.stopping = self.stopped = False
        self.cell_hold = sampled
        forced = corner.restart_lag_s if restart else None
        counting = controls.enable and not self.stopped and not restart
        up_reset = None

        t = 0.0
        while True:
            events = [time for time in (forced, stop_at) if time is not None]
            boundary = min(events) if events else T_REF
            hit = None
            if boundary > t:
                hit = self._advance(curve, controls, resistance, boundary - t, counting, detector, preset)
            if hit is not None and t + hit < T_REF and self.stopping:
                # Close the gate at the end of the cycle
                t += float(hit)
                self.cycles = 0.0
                self.stopped = True
                counting = False
                continue
            if hit is not None and t + hit < T_REF:
                t += float(hit)
            elif hit is not None:
                # An edge on the period's end is taken at the next reference edge
                self.cycles = n - 1e-9
                break
            elif forced is not None and boundary == forced:
                t, forced = forced, None
                counting = controls.enable
            elif stop_at is not None and boundary == stop_at:
                t, stop_at = stop_at, None
                self.stopping = True
                continue
            else:
                break

            # Divided edge
            self.cycles = 0.0
            result.div_edges.append(t)
            if detector and not (released and t < self.hold_lag_s):
                if self.up:
                    result.phase_error_s = self.time + t - self.up_time
                    self.up = self.dn = False
                    self._pair_offset(controls)
                    up_reset = t
                    result.pumped_s += t - pulse_from
                    pulse_from = None
                elif not self.dn:
                    self.dn, self.dn_time = True, self.time + t
                    pulse_from = t
                    if T_REF - t > LATE_S:
                        result.late = True
        if pulse_from is not None:
            result.pumped_s += T_REF - pulse_from

        # Late from UP
        if detector and up_at_edge and (up_reset is None or up_reset > LATE_S):
            result.late = True

        result.vctrl = self.vc
        self.sync_before = controls.sync
        self.hold_before = not detector
        self.index += 1
        return result

    def _pair_offset(self, controls):
        """Put the boosted pump's aligned-pair charge on vctrl as the detector resets a pair in boost.

        The pair's aligned part fires every cycle in which the detector compares two edges, once a reference
        cycle while the loop is closed, and C2 takes the whole charge at once since R1 is in series with C1.
        """
        if controls.boost:
            self.vc += self.corner.boost_offset(controls.trim) / self.c2

    def _advance(self, curve, controls, resistance, duration, counting, detector, preset):
        """Move the state on by duration or to the next divided edge, whose offset it returns."""
        if not controls.enable:
            self.vc, self.vp = self._filter(self.vc, self.vp, 0.0, resistance, duration)
            return None

        # Presets hold vctrl, so the ring runs at a fixed rate
        if preset is not None:
            frequency = self._frequency(curve, self.vc)
            if counting and frequency > 0 and self.cycles + frequency * duration >= self.n:
                hit = (self.n - self.cycles) / frequency
                self.cycles = self.n
                return hit
            if counting:
                self.cycles += frequency * duration
            return None

        trim, boost = controls.trim, controls.boost
        if detector and (self.up or self.dn):
            up, dn = self.up, self.dn

            def current_at(vctrl):
                source, sink = self.corner.pulse_current(trim, vctrl, boost)
                return (source if up else 0.0) - (sink if dn else 0.0)

            return self._pumped(curve, resistance, duration, counting, current_at)
        return self._quiet(curve, resistance, duration, counting)


# Edge solvers

def _solve_linear(f0, f1, h, cycles):
    """Time at which a linearly changing frequency has run the given cycles."""
    slope = (f1 - f0) / h
    if abs(slope) * h < 1e-9 * max(f0, 1.0):
        return min(cycles / f0, h) if f0 > 0 else h
    root = f0 * f0 + 2 * slope * cycles
    tau = (math.sqrt(max(root, 0.0)) - f0) / slope
    return min(max(tau, 0.0), h)


def _solve_quadratic(f0, f1, f2, h, cycles):
    """Time at which the frequency through three equally spaced points has run the given cycles."""
    a = 2 * (f0 - 2 * f1 + f2) / (h * h)
    b = (4 * f1 - 3 * f0 - f2) / h

    def run(tau):
        return f0 * tau + b * tau * tau / 2 + a * tau ** 3 / 3

    # Newton from the linear estimate
    tau = _solve_linear(f0, f2, h, cycles)
    for _ in range(6):
        rate = f0 + b * tau + a * tau * tau
        if rate <= 0:
            break
        tau -= (run(tau) - cycles) / rate
    return min(max(tau, 0.0), h)
