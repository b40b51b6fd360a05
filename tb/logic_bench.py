#!/usr/bin/env python3
"""pll_ctrl bench around the loop model"""

import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))

from soncorepll import model, provenance  # noqa: E402
from soncorepll.closed_loop import run  # noqa: E402
from soncorepll.logic import (BAND, CALFAIL, CTRL, CTRL_AUTO_RECAL, CTRL_ENABLE, CTRL_MANUAL,  # noqa: E402
                              CTRL_OUT_HOLD, CTRL_START, N, STATUS, STATUS_BUSY, STATUS_CAL_DONE, STATUS_LOCKED,
                              STATUS_LOSS_OF_LOCK, TRIM, Logic, LogicError, fail_cause)
import logic_reset  # noqa: E402

T_REF = 20e-9
LOCK_LIMIT_S = 25e-6
LOCK_WINDOW = 32
COUNT_MAX = 511
BIAS_CYCLES = 64
CORNERS = ("tt", "ss", "ff")

# Lock flag against the divided count
# A period with the lock flag set is a false lock when the 32-period window that ended 40 periods earlier
# did not hold exactly 32 divided edges. The lag covers a window of the logic that straddles the bad one
# plus its synchroniser, and is shorter than the 128 cycles that a relock needs.
CHECK_LAG = 40

# Release of a hold that ref_clk clocks, and ring speeds for the restart cases
HOLD_LAGS_S = (0.0, 0.3e-9)
RING_SCALES = (0.9, 1.1)

# Pump time allowed before the first pair beyond the restart lag
PUMP_MARGIN_S = 0.5e-9


def log(message):
    print(f"logic: {message}", flush=True)


class BenchError(RuntimeError):
    """The bench cannot run."""


# Synthetic divided clocks

class Edges:
    """A divided clock of fixed period with optional slips, in place of the loop model.

    With pfd_late, late is raised as the PFD raises it, when the nearest divided edge is more than 1.5 ns
    from the reference edge or missing. With slip_late, it is raised in a slipped period and the next.
    """

    def __init__(self, period_s=T_REF, phase_s=0.3e-9, slip_every=None, pfd_late=False, slip_late=False):
        self.period_s = period_s
        self.phase_s = phase_s
        self.slip_every = slip_every
        self.pfd_late = pfd_late
        self.slip_late = slip_late
        self.index = 0
        self.next_edge = phase_s
        self.last_slip = None

    def step(self, controls):
        start = self.index * T_REF
        edges = []
        late = False
        slipped = self.slip_every is not None and self.index % self.slip_every == self.slip_every - 1
        while self.next_edge < start + T_REF:
            if self.next_edge >= start and controls.enable and not slipped:
                edges.append(self.next_edge - start)
            self.next_edge += self.period_s
        detector = controls.enable and not controls.hold
        if detector and self.pfd_late:
            late = not edges
            if edges:
                error = min(edges, key=lambda t: min(t, T_REF - t))
                error = error if error < T_REF / 2 else error - T_REF
                late = abs(error) > model.LATE_S
        if slipped:
            self.last_slip = self.index
        if detector and self.slip_late and self.last_slip is not None and self.index - self.last_slip <= 1:
            late = True
        self.index += 1
        return model.Cycle(div_edges=edges, late=late, vctrl=0.0, phase_error_s=None)


class Stopped:
    """The loop model with its divided clock stopped from a given period on."""

    def __init__(self, loop, stop_at):
        self.loop = loop
        self.stop_at = stop_at
        self.index = 0

    def step(self, controls):
        cycle = self.loop.step(controls)
        if self.index >= self.stop_at:
            cycle.div_edges = []
            cycle.late = False
        self.index += 1
        return cycle


class Recorded:
    """The loop model with every Cycle kept, for the pump time that the trace does not carry."""

    def __init__(self, loop):
        self.loop = loop
        self.corner = loop.corner
        self.cycles = []

    def step(self, controls):
        cycle = self.loop.step(controls)
        self.cycles.append(cycle)
        return cycle


class Injected:
    """A loop whose late flag is forced in chosen periods."""

    def __init__(self, loop):
        self.loop = loop
        self.index = 0
        self.late_at = set()

    def step(self, controls):
        cycle = self.loop.step(controls)
        if self.index in self.late_at:
            cycle.late = True
        self.index += 1
        return cycle


# Logic and loop together

class Counts:
    """Every count that the logic takes, against the divided edges in its window.

    A window opens and closes on the falling reference edge of the periods in which window_phase toggles, so
    an edge belongs to the window that was open at its time, and shifted[k] holds the edges from the falling
    edge of period k to that of period k + 1. The logic takes a count when a returned result carries the present
    window phase while a calibration count or a lock window is pending.
    """

    checked = 0
    errors = []

    def __init__(self):
        self.shifted = []
        self.toggles = []
        self.phase = None

    def add(self, entry):
        k = entry["index"]
        self.shifted.append(0)
        for t in entry["div_edges"]:
            if t >= T_REF / 2:
                self.shifted[k] += 1
            elif k > 0:
                self.shifted[k - 1] += 1
        outputs = entry["outputs"]
        if self.phase is not None and outputs["window_phase"] != self.phase:
            self.toggles.append(k)
        self.phase = outputs["window_phase"]

        # Compare a count as the logic takes it
        taken = outputs["ack_event"] and outputs["ack_phase"] == outputs["window_phase"] and (
            outputs["count_pending"] or (outputs["tracking"] and outputs["lock_pending"]))
        if not taken:
            return
        if len(self.toggles) < 2:
            Counts.errors.append(f"period {k}: a count was taken before a window had closed")
            return
        opened, closed = self.toggles[-2], self.toggles[-1]
        edges = min(sum(self.shifted[opened:closed]), COUNT_MAX)
        Counts.checked += 1
        if outputs["result"] != edges:
            Counts.errors.append(f"period {k}: the logic counted {outputs['result']} in the window of periods "
                               f"{opened} to {closed}, which holds {edges} divided edges")


class Session:
    def __init__(self, loop):
        self.logic = Logic()
        self.loop = loop
        self.trace = []
        self.counts = Counts()

    def step(self, cycles, stop=None, actions=None):
        offset = len(self.trace)
        part = run(self.logic, self.loop, cycles, stop=stop, actions=actions)
        for entry in part:
            entry["index"] += offset
            self.counts.add(entry)
        self.trace += part
        return part

    def transfer(self, queue):
        box = {}
        queue(lambda response: box.update(response))
        self.step(8, stop=lambda entry: bool(box))
        if not box:
            raise BenchError("an APB transfer did not complete")
        box["commit"] = len(self.trace)
        return box

    def write(self, addr, data):
        return self.transfer(lambda done: self.logic.queue_write(addr, data, done))

    def read(self, addr):
        response = self.transfer(lambda done: self.logic.queue_read(addr, done))
        return response["data"], response["pslverr"]

    def until_locked(self, cycles):
        part = self.step(cycles, stop=lambda entry: entry["outputs"]["locked"] == 1)
        return part[-1]["index"] if part and part[-1]["outputs"]["locked"] else None

    def registers(self):
        return {name: self.read(addr)[0] for name, addr in
                (("CTRL", CTRL), ("N", N), ("BAND", BAND), ("TRIM", TRIM), ("STATUS", STATUS),
                 ("CALFAIL", CALFAIL))}


def false_locks(session):
    """Periods with the lock flag set while the window that ended CHECK_LAG periods earlier was off."""
    shifted = session.counts.shifted
    total = 0
    for k, entry in enumerate(session.trace):
        if not entry["outputs"]["locked"]:
            continue
        first = k - CHECK_LAG - LOCK_WINDOW
        if first < 0:
            total += 1
            continue
        if sum(shifted[first:first + LOCK_WINDOW]) != LOCK_WINDOW:
            total += 1
    return total


def closing_error(session):
    """Problem with the first pair that the detector compares after hold falls, or None, and its figures.

    sync must fall with hold and preset_mid, the divider restarts on the next reference edge, and the
    first pair must be that edge and the divided edge restart_lag_s after it, with no longer pulse before.
    """
    trace = session.trace
    falls = next((k for k in range(1, len(trace)) if trace[k - 1]["controls"]["sync"]
                  and not trace[k]["controls"]["sync"]), None)
    if falls is None:
        return "no restart", ""
    released = next((k for k in range(1, len(trace)) if trace[k - 1]["controls"]["hold"]
                     and not trace[k]["controls"]["hold"]), None)
    if released != falls:
        return f"hold falls in period {released}, sync in {falls}", ""
    if trace[falls]["controls"]["preset_mid"]:
        return "preset_mid is still high when hold falls", ""
    if sum(trace[k]["controls"]["sync"] for k in range(falls)) < 2:
        return "sync is high on fewer than two reference edges", ""

    # Silicon restarts on the edge after sync falls
    restart = falls + 1
    compared = next((k for k in range(released, len(trace)) if trace[k]["phase_error_s"] is not None), None)
    if compared != restart:
        return f"the first pair is compared in period {compared}, the restart is in {restart}", ""
    error = trace[compared]["phase_error_s"]
    lag = session.loop.corner.restart_lag_s
    if abs(error - lag) > 0.1e-9:
        return f"the first compared error is {error * 1e9:.2f} ns, the restart lag {lag * 1e9:.2f} ns", ""
    pumped = sum(cycle.pumped_s for cycle in session.loop.cycles[released:compared]) + abs(error)
    figures = f"error {error * 1e9:.2f} ns, {pumped * 1e9:.2f} ns pumped"
    if pumped > lag + PUMP_MARGIN_S:
        return f"{pumped * 1e9:.2f} ns pumped up to the first pair", figures
    return None, figures


def rtl_steps(trace, start=0):
    """(band, tap, cycles, count) of every count that the logic took, in order.

    The logic sets up its next step while a count is still handed back, so each count is matched to the
    last window that closed before it arrived, and band and tap are read over that window.
    """
    toggles = [k for k in range(max(start, 1), len(trace))
               if trace[k]["controls"]["window_phase"] != trace[k - 1]["controls"]["window_phase"]]
    steps = []
    for k in range(start, len(trace)):
        outputs = trace[k]["outputs"]
        if not outputs["count_taken"]:
            continue
        closed = [t for t in toggles if t <= k]
        if len(closed) < 2:
            raise BenchError(f"a count arrived in period {k} without a window before it")
        opened, close = closed[-2], closed[-1]
        held = {(entry["controls"]["band"], entry["controls"]["preset_low"], entry["controls"]["preset_mid"],
                 entry["controls"]["preset_high"]) for entry in trace[opened:close + 1]}
        if len(held) != 1:
            raise BenchError(f"band or preset moved inside the window of periods {opened} to {close}")
        band, low, _, high = held.pop()
        tap = "low" if low else "high" if high else "mid"
        steps.append((band, tap, close - opened, outputs["count_value"]))
    return steps


def first_window(trace, start):
    """Period in which the first count window from start opens, or None."""
    return next((k for k in range(max(start, 1), len(trace))
                 if trace[k]["controls"]["window_phase"] != trace[k - 1]["controls"]["window_phase"]), None)


def replay(steps, n, timed_out=False):
    """model.calibrate fed with the logic's counts. Returns (Calibration, mismatch or None)."""
    queue = list(steps)
    mismatch = []

    def count(band, tap, cycles):
        if not queue:
            if timed_out:
                return None
            mismatch.append(f"the model asks for ({band}, {tap}, {cycles}) after the logic's last count")
            return 0
        step = queue.pop(0)
        if step[:3] != (band, tap, cycles):
            mismatch.append(f"the model asks for ({band}, {tap}, {cycles}), the logic counted {step[:3]}")
        return step[3]

    calibration = model.calibrate(count, n)
    if queue and not mismatch:
        mismatch.append(f"the logic took {len(queue)} counts more than the model")
    return calibration, (mismatch[0] if mismatch else None)


# Bench

class Bench:
    def __init__(self, corners):
        self.corners = corners
        self.failures = 0
        self.false_locks = 0
        self.cases = 0
        self.bias_references = {}

    def result(self, name, reason=None):
        self.cases += 1
        if reason is None:
            log(f"pass {name}")
        else:
            self.failures += 1
            log(f"FAIL {name}: {reason}")

    def account(self, session):
        found = false_locks(session)
        self.false_locks += found
        return found

    # Cold start

    def start(self, corner, n, ring_scale=1.0, extra=CTRL_ENABLE | CTRL_START, hold_lag_s=0.0):
        loop = Recorded(model.Loop(corner, n=n, ring_scale=ring_scale, hold_lag_s=hold_lag_s))
        session = Session(loop)
        if session.logic.apb_write(N, n):
            raise BenchError(f"a write of N {n} after reset was refused")
        started = session.write(CTRL, extra)
        return session, started["commit"]

    def check_calibration(self, session, n, first, expect_fail=None, timed_out=False):
        """Problems with the logic's band and trim against the replayed model."""
        steps = rtl_steps(session.trace, first)
        calibration, mismatch = replay(steps, n, timed_out)
        if mismatch:
            return mismatch
        if calibration.fail != expect_fail:
            return f"the replayed model gives fail {calibration.fail}, {expect_fail} expected"
        registers = session.registers()
        cause = fail_cause(registers["CALFAIL"])
        if cause != calibration.fail:
            return f"CALFAIL reads cause {cause}, the replayed model gives {calibration.fail}"
        if expect_fail is None:
            if (registers["BAND"], registers["TRIM"]) != (calibration.band, calibration.trim):
                return (f"band, trim {registers['BAND']}, {registers['TRIM']} against the replayed model's "
                        f"{calibration.band}, {calibration.trim}")
            if not registers["STATUS"] & STATUS_CAL_DONE:
                return "cal_done is not set"
        return None

    def cold_start(self, name, corner, n, ring_scale=1.0, hold_lag_s=0.0):
        session, first = self.start(corner, n, ring_scale, hold_lag_s=hold_lag_s)
        locked = session.until_locked(int(1.5 * LOCK_LIMIT_S / T_REF))
        reason = None
        if locked is None:
            reason = "no lock flag in 37.5 us"
        else:
            lock_time = (locked - first) * T_REF
            if lock_time > LOCK_LIMIT_S:
                reason = f"lock flag after {lock_time * 1e6:.2f} us"
            session.step(160)
            if not all(entry["outputs"]["locked"] for entry in session.trace[locked:]):
                reason = reason or "the lock flag fell again without a cause"
            elif not session.trace[-1]["outputs"]["out_enable"]:
                reason = reason or "out_enable is low while locked"
        reason = reason or self.check_calibration(session, n, first)
        found = self.account(session)
        if found and not reason:
            reason = f"{found} false lock periods"
        detail = f"lock {((locked - first) * T_REF * 1e6):.2f} us" if locked is not None else "no lock"
        self.result(f"{name} ({detail})", reason)
        session.lock_s = (locked - first) * T_REF if locked is not None else None
        session.first = first
        return session

    def cold_starts(self):
        for corner_name, corner in self.corners.items():
            for n in range(12, 21):
                session = self.cold_start(f"cold start {corner_name} N {n}", corner, n)
                reason, figures = closing_error(session)
                self.result(f"first compared pair at {corner_name} N {n} ({figures})", reason)

            # Place the target midway between two bands' centres
            n = 16
            target = n * model.F_REF
            centres = [float(corner.curve(band)(corner.tap("mid"))) for band in range(model.BANDS)]
            below = max(band for band in range(model.BANDS - 1) if centres[band] <= target)
            scale = target / (0.5 * (centres[below] + centres[below + 1]))
            self.cold_start(f"cold start {corner_name} N {n} target between bands {below} and {below + 1}",
                            corner, n, ring_scale=scale)
            self.cold_start(f"cold start {corner_name} N {n} target 0.4 % above that boundary",
                            corner, n, ring_scale=scale / 1.004)

    def restarts(self):
        """Cold starts with hold released 0 and 0.3 ns after ref_clk rises and the ring 10 % slow or fast.

        Where the scaled ring cannot reach the target at the ends of the window in any band, the calibration
        must stop with no_band and the loop held open instead. Returns the latest lock and the range of the
        ring's excess at vmid on the kept band.
        """
        worst = 0.0
        excess = []
        for corner_name, corner in self.corners.items():
            low = min(float(corner.curve(band)(corner.tap("low"))) for band in range(model.BANDS))
            high = max(float(corner.curve(band)(corner.tap("high"))) for band in range(model.BANDS))
            for scale in RING_SCALES:
                for hold_lag_s in HOLD_LAGS_S:
                    for n in range(12, 21):
                        name = (f"cold start {corner_name} N {n}, ring x {scale:.1f}, hold released "
                                f"{hold_lag_s * 1e9:.1f} ns late")
                        target = n * model.F_REF
                        if scale * low > target or scale * high < target:
                            self.beyond_reach(f"{name}, beyond the ring's reach", corner, n, scale, hold_lag_s)
                            continue
                        session = self.cold_start(name, corner, n, ring_scale=scale, hold_lag_s=hold_lag_s)
                        reason, figures = closing_error(session)
                        self.result(f"first compared pair at {corner_name} N {n}, ring x {scale:.1f}, "
                                    f"release {hold_lag_s * 1e9:.1f} ns ({figures})", reason)
                        if session.lock_s is not None:
                            worst = max(worst, session.lock_s)
                        band = session.trace[-1]["controls"]["band"]
                        excess.append(scale * float(corner.curve(band)(corner.tap("mid"))) / target - 1)
        return worst, min(excess), max(excess)

    def beyond_reach(self, name, corner, n, scale, hold_lag_s):
        session, first = self.start(corner, n, ring_scale=scale, hold_lag_s=hold_lag_s)
        session.step(1400)
        reason = self.check_calibration(session, n, first, expect_fail="no_band")
        if not reason and not all(e["controls"]["hold"] for e in session.trace[-150:]):
            reason = "the loop is not held open after cal_fail"
        if not reason and any(e["outputs"]["locked"] for e in session.trace):
            reason = "the lock flag rose"
        self.account(session)
        self.result(name, reason)

    # Neighbour-band retry

    def retry(self, corner_name, corner):
        """A band that the search keeps but whose curve flattens below the target, so its neighbour is tried.

        The target is placed a third of the way from one band's vmid frequency to the next band's, so the
        search keeps the slower band. Above vmid that band's curve is then squeezed towards its vmid frequency
        until it ends halfway to the target at vhigh, so its trim counts miss the target and the faster band
        brackets it.
        """
        n = 16
        target = n * model.F_REF
        vmid = corner.tap("mid")
        centres = [float(corner.curve(band)(vmid)) for band in range(model.BANDS)]
        slower = max(band for band in range(model.BANDS - 1) if centres[band] <= target)
        scale = target / (centres[slower] + (centres[slower + 1] - centres[slower]) / 3)
        data = corner.to_dict()
        entry = data["bands"][slower]
        base = centres[slower]
        top = float(corner.curve(slower)(corner.tap("high")))
        squeeze = 0.5 * (target / scale - base) / (top - base)
        entry["freq_hz"] = [f if v <= vmid else base + (f - base) * squeeze
                            for v, f in zip(entry["vctrl"], entry["freq_hz"])]
        shaped = model.Corner.from_dict(data)
        name = (f"neighbour-band retry at {corner_name} N {n} (ring x {scale:.4f}, band {slower} squeezed "
                f"x {squeeze:.3f} above vmid)")
        session = self.cold_start(name, shaped, n, ring_scale=scale)
        calibration, _ = replay(rtl_steps(session.trace, session.first), n)
        if not calibration.retried:
            self.result(f"{name} takes the retry", "the replayed model did not retry")
        else:
            self.result(f"{name} takes the retry (band {slower} to {calibration.band})")
        return session.lock_s

    # N change while locked

    def n_change(self, corner_name, corner, old, new):
        name = f"N change {old} -> {new} at {corner_name}"
        session, _ = self.start(corner, old)
        if session.until_locked(1500) is None:
            self.result(name, f"no first lock at N {old}")
            return
        session.step(40)
        response = session.write(N, new)
        if response["pslverr"]:
            self.result(name, "the write of N was refused while locked")
            return
        commit = response["commit"]
        locked = session.until_locked(1500)
        session.step(100)
        trace = session.trace
        reason = None
        if trace[commit]["outputs"]["locked"]:
            reason = "the lock flag did not fall on the write"
        changed = next((k for k in range(commit, len(trace)) if trace[k]["controls"]["n"] == new), None)
        if changed is None:
            reason = reason or "n never changed"
        elif trace[changed - 1]["controls"]["out_enable"]:
            reason = reason or "n changed while the output gate was open"
        if locked is None:
            reason = reason or "no relock"
        elif (locked - commit) * T_REF > LOCK_LIMIT_S:
            reason = reason or f"relock after {(locked - commit) * T_REF * 1e6:.2f} us"
        reason = reason or self.check_calibration(session, new, commit)
        found = self.account(session)
        if found and not reason:
            reason = f"{found} false lock periods"
        self.result(name, reason)

    # Writes during the bias

    def bias_run(self, corner, n, delay=None, addr=CTRL, data=CTRL_ENABLE | CTRL_START):
        """An enable-only start, with a second write committed delay cycles after enable rises.

        Returns the session, the period that takes the enable write, the period in which enable rises and
        the second write's response (None without one).
        """
        session = Session(Recorded(model.Loop(corner, n=n)))
        if session.logic.apb_write(N, n):
            raise BenchError(f"a write of N {n} after reset was refused")
        first = session.write(CTRL, CTRL_ENABLE)["commit"]
        rise = first + 1
        response = None
        if delay is not None:
            # Leave room for the setup and access periods of the transfer
            session.step(rise + delay - 2 - len(session.trace))
            response = session.write(addr, data)
            if response["commit"] != rise + delay:
                raise BenchError(f"the write meant for period {rise + delay} landed in {response['commit']}")
        session.until_locked(1500)
        session.step(200)
        return session, first, rise, response

    def bias_reference(self, corner_name, corner, n):
        """First window and lock flag of an enable-only start, in cycles after the enable write."""
        if (corner_name, n) not in self.bias_references:
            session, first, rise, _ = self.bias_run(corner, n)
            opened = first_window(session.trace, rise)
            locked = next((k for k in range(first, len(session.trace)) if session.trace[k]["outputs"]["locked"]),
                          None)
            if opened is None or locked is None:
                raise BenchError(f"the enable-only start at {corner_name} N {n} opened no window or did not lock")
            self.account(session)
            log(f"enable-only start at {corner_name} N {n}: first window {opened - first} cycles and lock flag "
                f"{locked - first} cycles after the enable write")
            self.bias_references[(corner_name, n)] = (opened - first, locked - first)
        return self.bias_references[(corner_name, n)]

    def write_during_bias(self, corner_name, corner, delay, register="CTRL"):
        """A start or a write of N that arrives delay cycles after enable rises, inside the bias wait.

        Guards the bias wait of the sequencer. The write must neither cut the wait short nor start a second
        calibration, so the first window must open at least 64 cycles after enable rises and where an
        enable-only start opens it, the lock flag must rise as late as in that start, and the logic must
        take the counts of exactly one calibration. A write of N is refused while the logic is busy.
        """
        n = 16
        other = 14
        window_after_write, lock_after_write = self.bias_reference(corner_name, corner, n)
        if register == "N":
            name = f"write of N {other} {delay} cycles into the bias at {corner_name} N {n}"
            session, first, rise, response = self.bias_run(corner, n, delay, N, other)
        else:
            name = f"start written {delay} cycle{'s' if delay != 1 else ''} into the bias at {corner_name} N {n}"
            session, first, rise, response = self.bias_run(corner, n, delay)
        trace = session.trace
        opened = first_window(trace, rise)
        locked = next((k for k in range(first, len(trace)) if trace[k]["outputs"]["locked"]), None)
        boosts = sum(1 for k in range(first, len(trace))
                     if trace[k]["controls"]["boost"] and not trace[k - 1]["controls"]["boost"])
        reason = None
        if trace[rise - 1]["controls"]["enable"] or not trace[rise]["controls"]["enable"]:
            reason = f"enable did not rise in period {rise}"
        elif register == "N" and not response["pslverr"]:
            reason = "the write of N was not refused while busy"
        elif register != "N" and response["pslverr"]:
            reason = "the start write was refused"
        elif opened is None:
            reason = "no count window opened"
        elif opened - rise < BIAS_CYCLES:
            reason = f"the first count window opened {opened - rise} cycles after enable rose"
        elif opened - first != window_after_write:
            reason = (f"the first count window opened {opened - first} cycles after the enable write, "
                      f"{window_after_write} without the second write")
        elif boosts != 1:
            reason = f"boost rose {boosts} times"
        elif locked is None:
            reason = "no lock flag"
        elif locked - first != lock_after_write:
            reason = (f"the lock flag rose {locked - first} cycles after the enable write, "
                      f"{lock_after_write} without the second write")
        elif not all(entry["outputs"]["locked"] for entry in trace[locked:]):
            reason = "the lock flag fell again"
        reason = reason or self.check_calibration(session, n, first)
        if not reason and register == "N" and session.read(N)[0] != n:
            reason = f"N reads {session.read(N)[0]} after the refused write"
        found = self.account(session)
        if found and not reason:
            reason = f"{found} false lock periods"
        detail = f"first window {opened - rise} cycles after enable" if opened is not None else "no window"
        self.result(f"{name} ({detail})", reason)

    # Failing calibrations

    def slow_ring(self, corner_name, corner):
        n = 20
        top = max(float(corner.curve(band)(corner.tap("high"))) for band in range(model.BANDS))
        scale = 0.9 * n * model.F_REF / top
        name = f"ring too slow for N 20 at {corner_name} (fastest {top * scale / 1e6:.0f} MHz)"
        session, first = self.start(corner, n, ring_scale=scale)
        session.step(1400)
        reason = self.check_calibration(session, n, first, expect_fail="no_band")
        tail = session.trace[-150:]
        if not reason and not all(e["controls"]["hold"] and not e["controls"]["out_enable"] for e in tail):
            reason = "the loop is not held open after cal_fail"
        if not reason and any(e["outputs"]["locked"] for e in session.trace):
            reason = "the lock flag rose"
        self.account(session)
        self.result(name, reason)

    def stopped_clock(self, corner_name, corner, stop_at, where):
        n = 18
        name = f"div_clk stopped {where} at {corner_name}"
        session = Session(Stopped(model.Loop(corner, n=n), stop_at))
        session.logic.apb_write(N, n)
        first = session.write(CTRL, CTRL_ENABLE | CTRL_START)["commit"]
        session.step(1600)
        registers = session.registers()
        reason = None
        cause = fail_cause(registers["CALFAIL"])
        if cause != "count_timeout":
            reason = f"CALFAIL cause {cause}, count_timeout expected"
        elif registers["STATUS"] & STATUS_BUSY:
            reason = "still busy"
        elif not all(e["controls"]["hold"] for e in session.trace[-100:]):
            reason = "the loop is not held open"
        else:
            calibration, mismatch = replay(rtl_steps(session.trace, first), n, timed_out=True)
            if mismatch or calibration.fail != "count_timeout":
                reason = mismatch or f"the replayed model gives {calibration.fail}"
        self.account(session)
        self.result(name, reason)

    # Off-frequency and slipping loops

    def synthetic(self, name, source, cycles=3000, expect_lock=None):
        session = Session(source)
        session.write(CTRL, CTRL_ENABLE | CTRL_START | CTRL_MANUAL)
        session.step(cycles)
        found = self.account(session)
        rose = any(entry["outputs"]["locked"] for entry in session.trace)
        reason = None
        if found:
            reason = f"{found} periods with the lock flag set on an off count"
        elif expect_lock is False and rose:
            reason = "the lock flag rose"
        elif expect_lock is True and not rose:
            reason = "the lock flag never rose"
        self.result(f"{name} (false lock periods {found})", reason)
        return session

    def off_frequency(self):
        log("the off-frequency, slip and phase cases drive the logic with synthetic divided clocks")
        self.synthetic("loop held 0.5 % slow, late from the PFD rule",
                       Edges(period_s=T_REF * 1.005, pfd_late=True), expect_lock=False)
        self.synthetic("loop held 0.5 % fast, late from the PFD rule",
                       Edges(period_s=T_REF / 1.005, pfd_late=True), expect_lock=False)
        self.synthetic("a cycle slipped every 200, late at each slip", Edges(slip_every=200, slip_late=True))
        self.synthetic("a cycle slipped every 200, late never raised", Edges(slip_every=200))

    def phase_sweep(self):
        phases = [0.5e-9 * k for k in range(40)] + [10e-9 - 1e-12, 10e-9 + 1e-12, 19.999e-9]
        lost = []
        unlocked = []
        for phase in phases:
            session = Session(Edges(phase_s=phase))
            session.write(CTRL, CTRL_ENABLE | CTRL_START | CTRL_MANUAL)
            session.step(900)
            status = session.read(STATUS)[0]
            self.false_locks += false_locks(session)
            if status & STATUS_LOSS_OF_LOCK:
                lost.append(phase)
            if not status & STATUS_LOCKED:
                unlocked.append(phase)
        reason = None
        if lost:
            reason = "loss of lock at phases " + ", ".join(f"{p * 1e9:.3f} ns" for p in lost)
        elif unlocked:
            reason = "no lock at phases " + ", ".join(f"{p * 1e9:.3f} ns" for p in unlocked)
        self.result(f"div_clk phase swept over {len(phases)} points of a reference period", reason)

    # Registers

    def bad_writes(self):
        session = Session(Edges())
        session.write(N, 16)
        session.write(CTRL, CTRL_ENABLE | CTRL_START | CTRL_MANUAL)
        session.until_locked(800)
        session.step(20)

        def attempt(name, addr, data, read=False):
            before = session.registers()
            outputs_before = {key: session.trace[-1]["outputs"][key] for key in ("n", "band", "trim")}
            response = session.read(addr) if read else session.write(addr, data)
            error = response[1] if read else response["pslverr"]
            after = session.registers()
            outputs_after = {key: session.trace[-1]["outputs"][key] for key in ("n", "band", "trim")}
            reason = None
            if not error:
                reason = "no pslverr"
            elif before != after:
                moved = [key for key in before if before[key] != after[key]]
                reason = "registers moved: " + ", ".join(f"{key} {before[key]:#x} -> {after[key]:#x}"
                                                         for key in moved)
            elif outputs_before != outputs_after:
                reason = f"outputs moved: {outputs_before} -> {outputs_after}"
            self.result(name, reason)

        for value in (0, 11, 21, 31):
            attempt(f"write of N {value} refused", N, value)
        attempt("write of N 0x10000010 refused", N, 0x10000010)
        for addr in (0x18, 0x1C, 0x40, 0xFC, 0x02):
            attempt(f"write to unmapped 0x{addr:02x} refused", addr, 0x1F)
            attempt(f"read of unmapped 0x{addr:02x} refused", addr, 0, read=True)

        # Write while busy
        session.write(CTRL, CTRL_ENABLE | CTRL_START)
        session.step(10)
        for name, addr, value in (("N", N, 14), ("BAND", BAND, 3), ("TRIM", TRIM, 9)):
            old = session.read(addr)[0]
            response = session.write(addr, value)
            new = session.read(addr)[0]
            busy = session.read(STATUS)[0] & STATUS_BUSY
            reason = None
            if not busy:
                reason = "the logic was not busy"
            elif not response["pslverr"]:
                reason = "no pslverr"
            elif new != old:
                reason = f"{name} moved {old} -> {new}"
            self.result(f"write of {name} while busy refused", reason)
        self.account(session)

    def good_writes(self):
        session = Session(Edges())
        reason = None
        for addr, value, mask in ((N, 12, 0x1F), (N, 20, 0x1F), (BAND, 5, 7), (TRIM, 23, 0x1F),
                                  (CTRL, CTRL_MANUAL | CTRL_AUTO_RECAL, 0x1F)):
            response = session.write(addr, value)
            read = session.read(addr)[0]
            if response["pslverr"] or read != value & mask:
                reason = f"write of {value:#x} to {addr:#04x} read back {read:#x} (pslverr {response['pslverr']})"
                break
        self.result("writes of N 12 and 20, BAND, TRIM and CTRL read back", reason)

    # Lock loss

    def late_pulse(self, corner_name, corner, auto_recal):
        n = 16
        name = f"{'auto_recal after' if auto_recal else 'loss of lock on'} a late pulse at {corner_name}"
        injected = Injected(model.Loop(corner, n=n))
        session = Session(injected)
        session.logic.apb_write(N, n)
        control = CTRL_ENABLE | CTRL_START | (CTRL_AUTO_RECAL if auto_recal else 0)
        session.write(CTRL, control)
        if session.until_locked(1500) is None:
            self.result(name, "no first lock")
            return
        session.step(50)
        pulse = len(session.trace)
        injected.late_at.add(pulse)
        session.step(8)
        reason = None
        dropped = next((k for k in range(pulse, len(session.trace)) if not session.trace[k]["outputs"]["locked"]),
                       None)
        if dropped is None:
            reason = "the lock flag did not fall within 8 cycles"
        elif not any(not e["controls"]["out_enable"] for e in session.trace[dropped:]):
            reason = "out_enable stayed high"
        if not reason and auto_recal:
            session.step(40)
            if not any(e["controls"]["hold"] and e["controls"]["preset_mid"] for e in session.trace[pulse:]):
                reason = "no recalibration started"
        relock = session.until_locked(1500)
        if not reason and relock is None:
            reason = "no relock"
        elif not reason and auto_recal and (relock - pulse) * T_REF > LOCK_LIMIT_S:
            reason = f"recalibrated lock after {(relock - pulse) * T_REF * 1e6:.2f} us"
        if not reason:
            status = session.read(STATUS)[0]
            if not status & STATUS_LOSS_OF_LOCK:
                reason = "loss_of_lock is not set after the relock"
            elif not auto_recal:
                session.write(STATUS, 0)
                kept = session.read(STATUS)[0] & STATUS_LOSS_OF_LOCK
                session.write(STATUS, STATUS_LOSS_OF_LOCK)
                cleared = session.read(STATUS)[0]
                if not kept:
                    reason = "a write of zero cleared loss_of_lock"
                elif cleared & STATUS_LOSS_OF_LOCK:
                    reason = "a write of one did not clear loss_of_lock"
                elif not cleared & STATUS_LOCKED:
                    reason = "the lock flag fell on the clear"
        if not reason and auto_recal:
            reason = self.check_calibration(session, n, pulse)
        self.account(session)
        self.result(name, reason)

    def manual(self, corner_name, corner):
        n = 17
        name = f"manual mode at {corner_name}"
        calibration = model.calibrate(model.curve_count(corner, n), n)
        session = Session(model.Loop(corner, n=n))
        for addr, value in ((N, n), (BAND, calibration.band), (TRIM, calibration.trim)):
            if session.logic.apb_write(addr, value):
                raise BenchError(f"a write of {value} to {addr:#04x} after reset was refused")
        first = session.write(CTRL, CTRL_ENABLE | CTRL_MANUAL)["commit"]
        locked = session.until_locked(1500)
        reason = None
        if locked is None:
            reason = "no lock flag"
        elif any(entry["outputs"]["count_taken"] for entry in session.trace[first:locked]):
            reason = "the logic counted for a calibration in manual mode"
        elif any((e["controls"]["band"], e["controls"]["trim"]) != (calibration.band, calibration.trim)
                 for e in session.trace[first:]):
            reason = "band or trim left the registers' values"
        self.account(session)
        self.result(f"{name} (band {calibration.band}, trim {calibration.trim})", reason)

    # Band and trim writes to a locked loop

    def locked_write(self, corner_name, corner, manual, register):
        """A write of BAND or TRIM while the loop tracks.

        In auto mode the write must be refused with nothing moved. In manual mode it must act as a write of N:
        the lock flag and out_enable fall before the band or trim moves, and the loop relocks on the new value.
        """
        n = 17
        mode = "manual" if manual else "auto"
        name = f"{register} write while locked in {mode} mode {'retunes' if manual else 'refused'} at {corner_name}"
        calibration = model.calibrate(model.curve_count(corner, n), n)
        session = Session(model.Loop(corner, n=n))
        if manual:
            for addr, value in ((N, n), (BAND, calibration.band), (TRIM, calibration.trim)):
                if session.logic.apb_write(addr, value):
                    raise BenchError(f"a write of {value} to {addr:#04x} after reset was refused")
            session.write(CTRL, CTRL_ENABLE | CTRL_MANUAL)
        else:
            if session.logic.apb_write(N, n):
                raise BenchError(f"a write of N {n} after reset was refused")
            session.write(CTRL, CTRL_ENABLE | CTRL_START)
        if session.until_locked(1500) is None:
            self.result(name, "no first lock")
            return
        session.step(40)

        # Pick a value that moves the loop: a neighbouring band that also reaches the target, or another trim
        before = session.registers()
        key = "band" if register == "BAND" else "trim"
        if register == "BAND":
            target = n * model.F_REF
            neighbours = [band for band in (before["BAND"] + 1, before["BAND"] - 1) if 0 <= band < model.BANDS
                          and corner.curve(band)(corner.tap("low")) < target < corner.curve(band)(corner.tap("high"))]
            if not neighbours:
                raise BenchError(f"no band beside {before['BAND']} reaches {target / 1e6:.0f} MHz at {corner_name}")
            addr, value = BAND, neighbours[0]
        else:
            addr, value = TRIM, before["TRIM"] + 3 if before["TRIM"] <= 28 else before["TRIM"] - 3
        held = {k: session.trace[-1]["controls"][k] for k in ("band", "trim", "n", "out_enable")}
        response = session.write(addr, value)
        commit = response["commit"]
        reason = None
        if not manual:
            session.step(100)
            after = session.registers()
            moved = [k for k in before if k != "STATUS" and before[k] != after[k]]
            changed = [k for k in held if any(e["controls"][k] != held[k] for e in session.trace[commit:])]
            if not response["pslverr"]:
                reason = "no pslverr"
            elif moved:
                reason = "registers moved: " + ", ".join(f"{k} {before[k]:#x} -> {after[k]:#x}" for k in moved)
            elif changed:
                reason = "outputs moved: " + ", ".join(changed)
            elif not all(e["outputs"]["locked"] for e in session.trace[commit:]):
                reason = "the lock flag fell"
        else:
            locked = session.until_locked(1500)
            session.step(40)
            trace = session.trace
            moved = next((k for k in range(commit, len(trace)) if trace[k]["controls"][key] == value), None)
            if response["pslverr"]:
                reason = "the write was refused"
            elif trace[commit]["outputs"]["locked"]:
                reason = "the lock flag did not fall on the write"
            elif moved is None:
                reason = f"{key} never moved to {value}"
            elif trace[moved - 1]["controls"]["out_enable"] or trace[moved - 1]["outputs"]["locked"]:
                reason = f"{key} moved while the lock flag or the output gate was still up"
            elif locked is None:
                reason = "no relock"
            elif (locked - commit) * T_REF > LOCK_LIMIT_S:
                reason = f"relock after {(locked - commit) * T_REF * 1e6:.2f} us"
            elif session.read(addr)[0] != value:
                reason = f"{register} does not read back {value}"
            elif not trace[-1]["controls"]["out_enable"]:
                reason = "out_enable is low after the relock"
            else:
                gate = next(k for k in range(commit, len(trace)) if not trace[k]["controls"]["out_enable"])
                name += (f" ({key} {held[key]} -> {value}, moved {moved - gate} cycles after the gate closed, "
                         f"relock {(locked - commit) * T_REF * 1e6:.2f} us)")
        found = self.account(session)
        if found and not reason:
            reason = f"{found} false lock periods"
        self.result(name, reason)

    def out_hold(self, corner_name, corner):
        name = f"out_hold keeps the gate closed at {corner_name}"
        session, _ = self.start(corner, 15, extra=CTRL_ENABLE | CTRL_START | CTRL_OUT_HOLD)
        locked = session.until_locked(1500)
        session.step(50)
        reason = None
        if locked is None:
            reason = "no lock flag"
        elif any(entry["controls"]["out_enable"] for entry in session.trace):
            reason = "out_enable rose while held"
        else:
            commit = session.write(CTRL, CTRL_ENABLE)["commit"]
            session.step(5)
            opened = next((k for k in range(commit, len(session.trace))
                           if session.trace[k]["controls"]["out_enable"]), None)
            if opened is None:
                reason = "out_enable stayed low after out_hold was cleared"
            elif not all(entry["outputs"]["locked"] for entry in session.trace[locked:]):
                reason = "the lock flag fell"
        self.account(session)
        self.result(name, reason)

    def disable(self, corner_name, corner):
        name = f"out_enable falls before enable at {corner_name}"
        session, _ = self.start(corner, 20)
        if session.until_locked(1500) is None:
            self.result(name, "no lock")
            return
        session.step(20)
        commit = session.write(CTRL, 0)["commit"]
        session.step(10)
        trace = session.trace
        gate = next((k for k in range(commit, len(trace)) if not trace[k]["controls"]["out_enable"]), None)
        power = next((k for k in range(commit, len(trace)) if not trace[k]["controls"]["enable"]), None)
        reason = None
        if gate is None or power is None:
            reason = "out_enable or enable did not fall"
        elif power - gate < 1:
            reason = f"enable fell {power - gate} cycles after out_enable"
        self.account(session)
        self.result(name if reason else f"{name} by {power - gate} cycle(s)", reason)


def load_corners():
    """The committed corner files, each checked against the inputs that made it."""
    corners = {}
    for name in CORNERS:
        path = ROOT / "soncorepll" / "corners" / f"{name}.json"
        try:
            provenance.check(path, name)
            corners[name] = model.Corner.load(path)
        except (OSError, provenance.ProvenanceError, model.CornerError) as error:
            raise BenchError(f"corner {name}: {error}") from error
        log(f"corner {name}: {path.relative_to(ROOT)} matches its inputs")
    return corners


def main():
    started = time.process_time()

    # Build the netlists for the corner check, and the Verilated logic
    log("make netlists logic")
    built = subprocess.run(["make", "--no-print-directory", "netlists", "logic"], cwd=ROOT, capture_output=True,
                           text=True)
    if built.returncode != 0:
        print(built.stdout + built.stderr, file=sys.stderr)
        log("make netlists logic failed")
        return 1

    try:
        corners = load_corners()
        bench = Bench(corners)

        log("cold starts")
        bench.cold_starts()
        log("neighbour-band retry")
        retry_lock_s = {name: bench.retry(name, corner) for name, corner in corners.items()}
        log("restart with a late hold release and a slow or fast ring")
        hold_lock_s, excess_low, excess_high = bench.restarts()
        log("N changes")
        for corner_name, corner in corners.items():
            bench.n_change(corner_name, corner, 12, 20)
            bench.n_change(corner_name, corner, 20, 12)
        log("writes during the bias")
        for delay in (1, 5, 63):
            bench.write_during_bias("tt", corners["tt"], delay)
        bench.write_during_bias("tt", corners["tt"], 5, register="N")
        log("failing calibrations")
        for corner_name, corner in corners.items():
            bench.slow_ring(corner_name, corner)
        bench.stopped_clock("tt", corners["tt"], 0, "from the start")
        bench.stopped_clock("tt", corners["tt"], 420, "during the trim counts")
        log("off-frequency and slipping loops")
        bench.off_frequency()
        log("phase sweep")
        bench.phase_sweep()
        log("registers")
        bench.good_writes()
        bench.bad_writes()
        log("loss of lock")
        bench.late_pulse("tt", corners["tt"], auto_recal=False)
        bench.late_pulse("tt", corners["tt"], auto_recal=True)
        log("manual mode and the output gate")
        bench.manual("tt", corners["tt"])
        for manual in (False, True):
            for register in ("BAND", "TRIM"):
                bench.locked_write("tt", corners["tt"], manual, register)
        bench.out_hold("tt", corners["tt"])
        bench.disable("tt", corners["tt"])

        log("counts against the divided edges")
        reason = None
        if Counts.errors:
            reason = f"{len(Counts.errors)} counts differ, first: {Counts.errors[0]}"
        elif not Counts.checked:
            reason = "no count was checked"
        bench.result(f"{Counts.checked} counts checked against the divided edges", reason)

        log("Icarus reset test")
        unknowns = logic_reset.run()
    except (BenchError, LogicError, logic_reset.ResetTestError, model.ModelError) as error:
        log(f"cannot run: {error}")
        return 1

    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    log(f"{bench.cases} cases, {bench.failures} failed, {cpu:.1f} s of CPU")
    print(f"failures = {bench.failures}")
    print(f"false_locks = {bench.false_locks}")
    print(f"reset_unknowns = {unknowns}")
    print(f"counts_checked = {Counts.checked}")
    print(f"miscounts = {len(Counts.errors)}")
    for name, lock_s in retry_lock_s.items():
        print(f"retry_lock_us_{name} = {lock_s * 1e6:.2f}" if lock_s is not None else f"retry_lock_us_{name} = none")
    print(f"hold_lag_worst_lock_us = {hold_lock_s * 1e6:.2f}")
    print(f"restart_ring_excess_low_pct = {100 * excess_low:.1f}")
    print(f"restart_ring_excess_high_pct = {100 * excess_high:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
