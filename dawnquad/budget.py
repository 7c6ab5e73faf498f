"""Noise budget of the loop: the sources' shaping, folding and integration into jitter."""

import math

import numpy as np

from dawnquad import linear
from dawnquad import waveform as wf

BAND = (1e5, 1e8)
GRID_POINTS = 1201
# The harmonics of a window beyond the .noise sweep take the density at its
# top as white, and may carry at most this share of the window's power.
TAIL = 0.5


class BudgetError(wf.MeasurementError):
    """A spectrum or a source that gives no jitter figure."""


def spectrum(frequency, density):
    """Frequencies and a one-sided density as checked arrays: equal, finite, rising and positive."""
    pair = np.asarray(frequency, dtype=float), np.asarray(density, dtype=float)
    frequency, density = pair
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise BudgetError("a spectrum needs two points or more, with one density at each frequency")
    problems = [(not all(np.all(np.isfinite(part)) for part in pair), "holds a value that is not finite"),
                (np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0), "has frequencies that do not rise from 0"),
                (np.any(density < 0), "has a negative density")]
    for found, problem in problems:
        if found:
            raise BudgetError(f"the spectrum {problem}")
    return frequency, density


def interpolate(frequency, known_frequency, known_density):
    """Density at frequency, straight lines in log-log between the known points.

    A zero density is carried as a floor far below the others, so it reads
    zero where its neighbours are zero too. A frequency outside the known
    range is refused.
    """
    known_frequency, known_density = spectrum(known_frequency, known_density)
    frequency = np.asarray(frequency, dtype=float)
    low, high = known_frequency[0], known_frequency[-1]
    if np.any(frequency < low * (1 - 1e-9)) or np.any(frequency > high * (1 + 1e-9)):
        raise BudgetError(f"asked outside the spectrum's {low:g} to {high:g} Hz")
    floor = np.max(known_density) * 1e-30 + 1e-300
    logs = np.interp(np.log(np.clip(frequency, low, high)), np.log(known_frequency),
                     np.log(np.maximum(known_density, floor)))
    return np.where(logs <= math.log(floor) + 1e-9, 0.0, np.exp(logs))


# loop shaping

def reference_transfer(loop, frequency):
    """|T/(1+T)|^2: reference-side time error to oscillator time error.

    In phase it is N T/(1+T) from reference radians to oscillator radians;
    N and the frequency ratio cancel in seconds.
    """
    gain = linear.open_loop(loop, frequency)
    return np.abs(gain / (1 + gain)) ** 2


def oscillator_transfer(loop, frequency):
    """|1/(1+T)|^2: the free-running oscillator's phase to the locked one."""
    return np.abs(1 / (1 + linear.open_loop(loop, frequency))) ** 2


def control_transfer(loop, frequency, varactor=True):
    """|2 pi Kvco H / s . 1/(1+T)|^2 in rad^2/V^2, from an open-loop noise voltage to oscillator phase.

    varactor=False is for a voltage already at the varactor node, past the
    varactor filter's pole.
    """
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * math.pi * frequency
    path = 2 * math.pi * loop.kvco / s
    if varactor:
        path = path * linear.varactor_filter(loop, s)
    return np.abs(path / (1 + linear.open_loop(loop, frequency))) ** 2


def supply_tone_jitter(loop, pushing, carrier, frequency):
    """Peak time error in s at the oscillator for each volt of a supply tone at frequency.

    A tone of amplitude A moves the free-running oscillator by pushing A
    (Hz), a phase of pushing A / f radians peak at the tone's frequency f,
    of which the loop leaves |1/(1+T)|. Only the oscillator's own pushing
    is counted, not the delay that the supply moves in the dividers and
    buffers.
    """
    frequency = np.asarray(frequency, dtype=float)
    if np.any(frequency <= 0) or not np.all(np.isfinite(frequency)):
        raise BudgetError("a supply tone needs a positive, finite frequency")
    if not math.isfinite(pushing):
        raise BudgetError(f"the pushing must be finite, not {pushing!r}")
    phase = abs(pushing) / frequency * np.sqrt(oscillator_transfer(loop, frequency))
    return phase / (2 * math.pi * carrier)


# sampled sources

def window_weights(duty, harmonics):
    """|c_k|^2 for k = 0 .. harmonics of a rectangular window on for duty of each period."""
    if not 0 < duty <= 1:
        raise BudgetError(f"a window's duty must lie in (0, 1], not {duty!r}")
    if harmonics < 0:
        raise BudgetError("harmonics cannot be negative")
    k = np.arange(harmonics + 1)
    return (duty * np.sinc(k * duty)) ** 2


def folded(frequency, known_frequency, known_density, rate, duty):
    """Baseband density at frequency of a noise current gated by a window repeating at rate.

    Each harmonic k of the window moves the density at |f - k rate| down to
    f, weighted by |c_k|^2. A white density of S comes out as duty . S and a
    slow one as duty^2 . S. The harmonics that the known spectrum cannot
    reach take its top density, and fail where they hold more than TAIL of
    the window's power.
    """
    known_frequency, known_density = spectrum(known_frequency, known_density)
    frequency = np.asarray(frequency, dtype=float)
    if rate <= 0 or not math.isfinite(rate):
        raise BudgetError(f"a sampling rate must be positive, not {rate!r}")
    harmonics = int((known_frequency[-1] - np.max(frequency)) // rate)
    if harmonics < 1:
        raise BudgetError("the spectrum does not reach the first harmonic of the sampling rate")
    weights = window_weights(duty, harmonics)
    reached = weights[0] + 2 * np.sum(weights[1:])
    if 1 - reached / duty > TAIL:
        raise BudgetError(f"the spectrum reaches only {reached / duty:.1%} of the window's noise power")
    total = weights[0] * interpolate(frequency, known_frequency, known_density)
    for k in range(1, harmonics + 1):
        for image in (k * rate - frequency, k * rate + frequency):
            total = total + weights[k] * interpolate(np.maximum(image, known_frequency[0]),
                                                     known_frequency, known_density)
    return total + (duty - reached) * known_density[-1]


def edge_timing(frequency, known_frequency, current_density, rate, window, current):
    """One-sided density in s^2/Hz of the time error of an edge that a stage makes once a period.

    The stage's noise current (A^2/Hz) is taken over the window in which it
    drives the edge, and the charge it leaves is divided by the switching
    current: t = q / I.
    """
    if current <= 0 or window <= 0:
        raise BudgetError("an edge needs a positive switching current and window")
    duty = window * rate
    if duty > 1:
        raise BudgetError(f"a {window * 1e12:.1f} ps window does not fit a {1e12 / rate:.1f} ps period")
    return folded(frequency, known_frequency, current_density, rate, duty) / (current * rate) ** 2


def pump_timing(frequency, known_frequency, current_density, rate, on_time, current):
    """Reference-side time error in s^2/Hz of pump noise flowing for on_time each reference period.

    Referred to the detector's phase by 2 pi / Icp, that is the same
    t = q / Icp as an edge.
    """
    return edge_timing(frequency, known_frequency, current_density, rate, on_time, current)


def pump_on_times(time, current, start, period, cycles, icp_up, icp_down):
    """Up and down on-time in s a period: each sign's charge over whole periods from start, over its current.

    current is positive into vctrl on up.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if cycles < 1 or period <= 0 or icp_up <= 0 or icp_down <= 0:
        raise BudgetError("on-times need whole periods and positive pump currents")
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise BudgetError("the pump current needs one value at each time point")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))) or np.any(np.diff(time) <= 0):
        raise BudgetError("the pump current is not finite or its time does not rise")
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise BudgetError("the pump current does not cover the periods asked")
    up = wf.integral(time, np.clip(current, 0, None), start, stop) / cycles / icp_up
    down = wf.integral(time, np.clip(-current, 0, None), start, stop) / cycles / icp_down
    if up <= 0 or down <= 0:
        raise BudgetError(f"the pump is on {up * 1e12:.1f} ps up and {down * 1e12:.1f} ps down a period")
    return up, down


def worst_path(paths):
    """Name and variance of the path with the largest summed variance; paths maps a name to its stages' variances."""
    if not paths:
        raise BudgetError("no paths")
    totals = {}
    for name, variances in paths.items():
        values = list(variances)
        if not values or not all(isinstance(v, (int, float)) and math.isfinite(v) and v >= 0 for v in values):
            raise BudgetError(f"path {name} has variances {values!r}")
        totals[name] = sum(values)
    worst = max(totals, key=totals.get)
    return worst, totals[worst]


# integration and shares

def grid(band=BAND, points=GRID_POINTS):
    low, high = band
    if not (0 < low < high and math.isfinite(high)):
        raise BudgetError(f"the band {low!r} to {high!r} Hz is empty")
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(frequency, density, band=BAND):
    """Integral of a one-sided density over band, on log-log lines between the given points."""
    frequency, density = spectrum(frequency, density)
    dense = grid(band)
    values = interpolate(dense, frequency, density)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(dense)))


def rms_jitter(frequency, time_density, band=BAND):
    """rms time error in s over band from a density in s^2/Hz."""
    return math.sqrt(integrate(frequency, time_density, band))


def phase_to_time(phase_density, carrier):
    """s^2/Hz from rad^2/Hz at carrier."""
    if carrier <= 0 or not math.isfinite(carrier):
        raise BudgetError(f"the carrier must be a positive frequency, not {carrier!r}")
    return np.asarray(phase_density, dtype=float) / (2 * math.pi * carrier) ** 2


def phase_noise_dbc(time_density, carrier):
    """L(f) in dBc/Hz at carrier of a time-error density in s^2/Hz (half the one-sided phase density)."""
    phase = np.asarray(time_density, dtype=float) * (2 * math.pi * carrier) ** 2
    return 10 * np.log10(np.maximum(phase / 2, 1e-300))


def shares(jitters):
    """Total rms of independent sources in s, and each source's share of the total variance.

    jitters maps a source to its rms jitter in s. Every value must be finite
    and not negative, and the total must be positive.
    """
    if not jitters:
        raise BudgetError("no sources")
    for name, value in jitters.items():
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value >= 0):
            raise BudgetError(f"source {name} has jitter {value!r}")
    total = math.sqrt(sum(value ** 2 for value in jitters.values()))
    if total <= 0:
        raise BudgetError("every source is zero")
    return total, {name: value ** 2 / total ** 2 for name, value in jitters.items()}


def dominant(jitters):
    """The source with the largest jitter."""
    shares(jitters)
    return max(jitters, key=jitters.get)
