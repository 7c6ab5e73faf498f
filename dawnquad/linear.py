"""Linear model of the charge-pump loop."""

import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize


class ModelError(ValueError):
    """Loop parameters that give no model."""


@dataclass(frozen=True)
class Loop:
    """Fitted loop, in SI units: A, ohm, F, Hz/V, s, and the varactor filter's pole in Hz."""
    icp: float
    r: float
    c1: float
    c2: float
    kvco: float
    ratio: int
    delay: float = 0.0
    pole: float = math.inf

    def __post_init__(self):
        for name in ("icp", "r", "c1", "c2", "kvco", "pole"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or math.isnan(value) or value <= 0:
                raise ModelError(f"{name} must be a positive number, not {value!r}")
            if math.isinf(value) and name != "pole":
                raise ModelError(f"{name} must be finite")
        if not isinstance(self.delay, (int, float)) or not 0 <= self.delay < math.inf:
            raise ModelError(f"delay must be a finite number of 0 or more, not {self.delay!r}")
        if not isinstance(self.ratio, int) or self.ratio < 1:
            raise ModelError(f"ratio must be a whole number of 1 or more, not {self.ratio!r}")


def impedance(loop, s):
    """Z(s) = (1 + s R C1) / (s (C1 + C2) (1 + s R C1 C2 / (C1 + C2)))"""
    total = loop.c1 + loop.c2
    return (1 + s * loop.r * loop.c1) / (s * total * (1 + s * loop.r * loop.c1 * loop.c2 / total))


def varactor_filter(loop, s):
    return 1 / (1 + s / (2 * math.pi * loop.pole))


def open_loop(loop, frequency):
    """T(s) = Icp/(2 pi) . Z(s) . 2 pi Kvco H(s) e^(-s tau) / (N s), at s = j 2 pi f."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    detector = loop.icp / (2 * math.pi)
    oscillator = 2 * math.pi * loop.kvco * varactor_filter(loop, s) / s
    return detector * impedance(loop, s) * oscillator * np.exp(-s * loop.delay) / loop.ratio


def phase(loop, frequency):
    """Phase of T in degrees, unwrapped: -180 plus the zero, less the pole, varactor filter and delay."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    zero_lead = np.arctan(omega * loop.r * loop.c1)
    pole_lag = np.arctan(omega * loop.r * loop.c1 * loop.c2 / (loop.c1 + loop.c2))
    filter_lag = np.arctan(omega / (2 * math.pi * loop.pole))
    return np.degrees(zero_lead - pole_lag - filter_lag - omega * loop.delay) - 180


def bandwidth(loop, low=1e2, high=1e11):
    """Unity-gain frequency of |T| in Hz.

    |T| falls monotonically with frequency, so a grid brackets the one
    crossing and a root search finds it.
    """
    grid = np.logspace(math.log10(low), math.log10(high), 181)
    gain = np.log(np.abs(open_loop(loop, grid)))
    if gain[0] <= 0 or gain[-1] >= 0:
        raise ModelError(f"|T| does not cross 1 between {low:g} and {high:g} Hz")
    k = int(np.nonzero(gain < 0)[0][0])

    def log_gain(log_frequency):
        return math.log(abs(open_loop(loop, math.exp(log_frequency))))

    return math.exp(optimize.brentq(log_gain, math.log(grid[k - 1]), math.log(grid[k]), xtol=1e-12))


def phase_margin(loop):
    """Phase margin in degrees at the unity-gain frequency."""
    return float(180 + phase(loop, bandwidth(loop)))
