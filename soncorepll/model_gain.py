"""Open-loop gain and step responses"""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy import optimize, signal

from .model_corner import NOMINAL_FILTER, NOMINAL_TAPS, T_REF

# Nominal loop
UNIT_CURRENT = 1.25e-6
TRIM_NOMINAL = 16
BANDWIDTH_TARGET = 2e6
BOOST_FACTOR = 4
TRIM_CYCLES = 128


class ModelError(ValueError):
    """A figure that the model cannot give for these inputs."""


# Open-loop gain

@dataclass
class LoopGain:
    """G(s) = Icp Kvco (1 + s R1 C1) / (2 pi N s^2 (C1 + C2)(1 + s R1 Cs)), Kvco in rad/s/V."""

    icp: float
    kvco: float
    r1: float
    c1: float
    c2: float
    n: float

    @property
    def cs(self):
        return self.c1 * self.c2 / (self.c1 + self.c2)

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        return (self.icp * self.kvco * (1 + s * self.r1 * self.c1)
                / (2 * np.pi * self.n * s ** 2 * (self.c1 + self.c2) * (1 + s * self.r1 * self.cs)))

    def at(self, f_hz, delay=False):
        """G at j 2 pi f, times exp(-s T/2) when delay is set."""
        s = 2j * np.pi * np.asarray(f_hz, dtype=float)
        gain = self(s)
        return gain * np.exp(-s * T_REF / 2) if delay else gain

    def boosted(self, r1b, factor=BOOST_FACTOR):
        """The loop with the boost legs on and R1b across R1."""
        return replace(self, icp=self.icp * factor, r1=self.r1 * r1b / (self.r1 + r1b))

    def crossover_hz(self):
        """Unity-gain crossover, where |G| falls through 1."""
        def excess(log_f):
            return math.log(abs(self.at(10 ** log_f)))
        return 10 ** optimize.brentq(excess, 0.0, 12.0, xtol=1e-12)

    def phase_margin_deg(self, delay=False):
        f_c = self.crossover_hz()
        return 180 + math.degrees(np.angle(self.at(f_c, delay)))

    def f3db_hz(self, delay=False):
        """Highest frequency where |G / (1 + G)| is still 1/sqrt(2)."""
        def closed(f):
            gain = self.at(f, delay)
            return np.abs(gain / (1 + gain))
        grid = np.logspace(3, 10, 701)
        above = np.flatnonzero(closed(grid) >= 1 / math.sqrt(2))
        if above.size == 0 or above[-1] == grid.size - 1:
            raise ModelError("no -3 dB point of the closed loop between 1 kHz and 10 GHz")
        low, high = grid[above[-1]], grid[above[-1] + 1]
        return optimize.brentq(lambda f: closed(f) - 1 / math.sqrt(2), low, high, xtol=1e-6)

    def figures(self):
        return {
            "bw_mhz": self.crossover_hz() / 1e6,
            "pm_deg": self.phase_margin_deg(),
            "f3db_mhz": self.f3db_hz() / 1e6,
            "pm_delay_deg": self.phase_margin_deg(delay=True),
        }


def nominal_gain(n=20, kvco_hz=960e6, trim=TRIM_NOMINAL):
    values = NOMINAL_FILTER
    return LoopGain(trim * UNIT_CURRENT, 2 * np.pi * kvco_hz, values["r1"], values["c1"], values["c2"], n)


# Step responses

def step_response(gain, kind="phase", size=1.0, t=None):
    """Phase error (fb minus ref, seconds) of the linear loop after a step at the reference.

    kind "phase" moves the reference edges by size seconds, so the error starts at size. kind "frequency"
    raises the reference frequency by the fraction size, so the error grows as size * t at first.
    """
    a = gain.icp * gain.kvco / (2 * np.pi * gain.n * (gain.c1 + gain.c2))
    tz, tp = gain.r1 * gain.c1, gain.r1 * gain.cs
    denominator = [tp, 1.0, a * tz, a]
    if kind == "phase":
        numerator = [tp, 1.0, 0.0, 0.0]
    elif kind == "frequency":
        numerator = [tp, 1.0, 0.0]
    else:
        raise ModelError(f"kind must be 'phase' or 'frequency', got {kind!r}")
    if t is None:
        t = np.linspace(0.0, 10 / gain.crossover_hz(), 2001)
    times, response = signal.step(signal.lti(numerator, denominator), T=np.asarray(t, dtype=float))
    return times, size * response


# Trim constant

def straight_count_difference(kvco_hz=None, span=None, n=20):
    """K, the trim count difference that puts a straight curve's crossover at 2 MHz with trim 16.

    Icp R1 and the taps' span both follow vdd, so K is taken at the nominal supply.
    """
    if span is None:
        span = NOMINAL_TAPS["vhigh"] - NOMINAL_TAPS["vlow"]
    if kvco_hz is None:
        def excess(log_gain):
            return nominal_gain(n, 10 ** log_gain).crossover_hz() / BANDWIDTH_TARGET - 1
        kvco_hz = 10 ** optimize.brentq(excess, 6.0, 12.0, xtol=1e-14)
    return kvco_hz / n * span * TRIM_CYCLES * T_REF
