"""Edge, period, duty, phase and spur measurements on simulated waveforms."""

import math

import numpy as np


class MeasurementError(ValueError):
    """A waveform that cannot give the figure asked for."""


def read_table(path, names=None):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of column name to array. Every row must have as many
    numbers as the header has names, and time must rise. Lines that start
    with # are skipped.
    """
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    if len(lines) < 3:
        raise MeasurementError(f"{path}: fewer than two data rows")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not rise")
    table = {name: data[:, column] for column, name in enumerate(header)}
    for name in names or ():
        if name not in table:
            raise MeasurementError(f"{path}: no column {name}")
    return table


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not rise")
    return t, v


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation.

    edge is "rise", "fall" or "both".
    """
    if edge not in ("rise", "fall", "both"):
        raise MeasurementError(f"unknown edge {edge!r}")
    t, v = _check(t, v)
    above = v >= level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        index = index[above[index + 1]]
    elif edge == "fall":
        index = index[~above[index + 1]]
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def period(t, v, level, start=None, stop=None):
    """Mean period between rising crossings inside [start, stop]."""
    edges = _window(crossings(t, v, level), start, stop)
    if len(edges) < 2:
        raise MeasurementError("fewer than two rising edges in the window")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


def frequency(t, v, level, start=None, stop=None):
    return 1.0 / period(t, v, level, start, stop)


def _window(edges, start, stop):
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    return edges


def cycles_between(fast_edges, start, stop):
    """Cycles of a fast clock, with the fractional part, between two times.

    fast_edges are its rising edges; the fraction at each end is taken
    from the period around that end.
    """
    fast_edges = np.asarray(fast_edges, dtype=float)
    if stop <= start:
        raise MeasurementError("the window is empty")
    if len(fast_edges) < 2 or fast_edges[0] > start or fast_edges[-1] < stop:
        raise MeasurementError("the fast clock does not cover the window")
    return _phase(fast_edges, stop) - _phase(fast_edges, start)


def mean_over_cycles(t, v, edges, end, cycles=1):
    """Mean of v over the last whole cycles of a clock that end by a time.

    edges are the clock's rising edges. The window runs from the edge
    cycles periods before the last edge at or before end, to that edge, so
    a ripple at the clock's frequency or its harmonics averages out.
    """
    t, v = _check(t, v)
    edges = np.asarray(edges, dtype=float)
    if cycles < 1:
        raise MeasurementError("need one cycle or more")
    done = edges[edges <= end]
    if len(done) < cycles + 1:
        raise MeasurementError(f"need {cycles + 1} edges before {end:g}, have {len(done)}")
    start, stop = done[-cycles - 1], done[-1]
    if start < t[0] or stop > t[-1]:
        raise MeasurementError("the waveform does not cover the window")
    inside = (t > start) & (t < stop)
    stamps = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(stamps))
    return area / (stop - start)


def ripple(t, v, edges, ends, cycles=8, points=64):
    """Largest peak-to-peak ripple that repeats every clock cycle, over windows ending by each of ends.

    Each window holds the last whole cycles of the clock (rising edges in
    edges) before its end. v is resampled at the same phases in every
    cycle, the straight line through its values at the window's two ends is
    taken out, and the cycles are averaged point by point, which keeps the
    clock's frequency and its harmonics and cancels what runs at its
    sub-multiples. The line goes through the ends rather than being fitted,
    because a least-squares line takes up part of a slow tone, while the
    ends sit at the same phase of the ripple and of every sub-multiple that
    fits the window whole.
    """
    t, v = _check(t, v)
    edges = np.asarray(edges, dtype=float)
    if cycles < 1 or points < 4:
        raise MeasurementError("need one cycle or more and four points a cycle or more")
    ends = np.atleast_1d(np.asarray(ends, dtype=float))
    if len(ends) == 0:
        raise MeasurementError("no windows")
    worst = 0.0
    for end in ends:
        done = edges[edges <= end]
        if len(done) < cycles + 1:
            raise MeasurementError(f"need {cycles + 1} edges before {end:g}, have {len(done)}")
        window = done[-cycles - 1:]
        if window[0] < t[0] or window[-1] > t[-1]:
            raise MeasurementError("the waveform does not cover the window")
        phase = np.arange(points) / points
        stamps = window[:-1, None] + phase[None, :] * np.diff(window)[:, None]
        values = np.interp(stamps, t, v)
        ends_of_window = np.interp(window[[0, -1]], t, v)
        slope = (ends_of_window[1] - ends_of_window[0]) / (window[-1] - window[0])
        average = np.mean(values - slope * stamps, axis=0)
        worst = max(worst, float(np.max(average) - np.min(average)))
    return worst


def _phase(edges, time):
    k = np.searchsorted(edges, time, side="right") - 1
    k = min(max(k, 0), len(edges) - 2)
    return k + (time - edges[k]) / (edges[k + 1] - edges[k])


def ratio(fast_edges, slow_edges, count):
    """Fast cycles per slow cycle over the last count cycles of the slow clock."""
    slow_edges = np.asarray(slow_edges, dtype=float)
    if count < 1 or len(slow_edges) < count + 1:
        raise MeasurementError(f"need {count + 1} slow edges, have {len(slow_edges)}")
    start, stop = slow_edges[-count - 1], slow_edges[-1]
    return cycles_between(fast_edges, start, stop) / count


def edge_offsets(reference_edges, other_edges):
    """For each reference edge, the time to the nearest edge of the other clock.

    Positive when the other clock's edge comes after the reference edge.
    """
    reference_edges = np.asarray(reference_edges, dtype=float)
    other_edges = np.asarray(other_edges, dtype=float)
    if len(reference_edges) == 0 or len(other_edges) == 0:
        raise MeasurementError("a clock has no edges")
    k = np.clip(np.searchsorted(other_edges, reference_edges), 1, len(other_edges) - 1)
    before, after = other_edges[k - 1], other_edges[k]
    nearest = np.where(reference_edges - before <= after - reference_edges, before, after)
    if len(other_edges) == 1:
        nearest = np.full_like(reference_edges, other_edges[0])
    return nearest - reference_edges


def worst_deviation(values):
    """Largest distance of any value from the mean of all of them."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0:
        raise MeasurementError("no values")
    return float(np.max(np.abs(values - values.mean())))


def duty_cycle(t, v, level=0.0, start=None, stop=None):
    """Share of each period spent above level, over whole periods in the window.

    Measured from each rising edge to the next falling edge, divided by the
    period to the next rising edge, and averaged. Returns a fraction.
    """
    rise = _window(crossings(t, v, level, "rise"), start, stop)
    fall = _window(crossings(t, v, level, "fall"), start, stop)
    if len(rise) < 2:
        raise MeasurementError("fewer than two rising edges in the window")
    shares = []
    for first, second in zip(rise[:-1], rise[1:]):
        inside = fall[(fall > first) & (fall < second)]
        if len(inside) != 1:
            raise MeasurementError("edges do not alternate")
        shares.append((inside[0] - first) / (second - first))
    return float(np.mean(shares))


def tone(t, v, f, start, cycles):
    """Complex amplitude of the component at f over a whole number of its cycles.

    The waveform is resampled on a uniform grid of 512 points a cycle
    before the single-bin Fourier sum, because simulator steps are uneven.
    """
    t, v = _check(t, v)
    if cycles < 1 or f <= 0:
        raise MeasurementError("need a positive frequency and one cycle or more")
    stop = start + cycles / f
    if start < t[0] or stop > t[-1]:
        raise MeasurementError("the waveform does not cover the window")
    points = int(512 * cycles)
    grid = start + np.arange(points) / (512 * f)
    samples = np.interp(grid, t, v)
    return 2.0 * np.mean(samples * np.exp(-2j * math.pi * f * grid))


def quadrature_lag(t, i_wave, q_wave, f, start, cycles):
    """How far Q lags I, in degrees, from their fundamentals (90 for ideal quadrature).

    The result lies in (-180, 180].
    """
    i_tone = tone(t, i_wave, f, start, cycles)
    q_tone = tone(t, q_wave, f, start, cycles)
    if abs(i_tone) == 0 or abs(q_tone) == 0:
        raise MeasurementError("a clock has no fundamental")
    lag = math.degrees(np.angle(i_tone / q_tone))
    return lag if lag > -180.0 else lag + 360.0


def quadrature_skew(t, i_wave, q_wave, f, start, cycles):
    """Q's lag behind I less 90 degrees: positive when Q is late."""
    return quadrature_lag(t, i_wave, q_wave, f, start, cycles) - 90.0


def trim_figures(codes, skews):
    """Range each way, largest step and reversals of a skew against a trim code.

    codes rise, hold 0 and run from a negative to a positive code, and a
    higher code should move the skew up. Returns the skew at the highest
    code less that at 0, the skew at 0 less that at the lowest code, the
    largest change between neighbouring codes over their code difference,
    and how many neighbouring pairs move the skew down.
    """
    codes = np.asarray(codes)
    skews = np.asarray(skews, dtype=float)
    if codes.ndim != 1 or codes.shape != skews.shape or len(codes) < 3:
        raise MeasurementError("codes and skews must be equal 1-D lists of three or more")
    if not np.all(np.isfinite(skews)):
        raise MeasurementError("a skew is not finite")
    if not np.issubdtype(codes.dtype, np.integer) or np.any(np.diff(codes) <= 0):
        raise MeasurementError("codes must be rising integers")
    if not (codes[0] < 0 < codes[-1]) or 0 not in codes:
        raise MeasurementError("codes must run from below 0 through 0 to above it")
    middle = skews[np.flatnonzero(codes == 0)[0]]
    slopes = np.diff(skews) / np.diff(codes)
    return (float(skews[-1] - middle), float(middle - skews[0]),
            float(np.max(np.abs(slopes))), int(np.sum(slopes < 0)))


def spur_dbc(t, v, carrier, offset, start, cycles):
    """The larger of the two sidebands at carrier +/- offset, in dBc.

    cycles counts periods of the offset frequency; the carrier must fit a
    whole number of its own cycles in that window too.
    """
    span = cycles / offset
    carrier_cycles = carrier * span
    if abs(carrier_cycles - round(carrier_cycles)) > 1e-6 * carrier_cycles:
        raise MeasurementError("the carrier does not fit the window")
    main = abs(tone(t, v, carrier, start, round(carrier_cycles)))
    if main == 0:
        raise MeasurementError("no carrier")
    sides = []
    for frequency_hz in (carrier - offset, carrier + offset):
        sides.append(abs(tone(t, v, frequency_hz, start, round(frequency_hz * span))))
    return 20.0 * math.log10(max(sides) / main)


def integral(t, v, start, stop):
    """Trapezoidal integral of v from start to stop, with the ends interpolated."""
    t, v = _check(t, v)
    if stop <= start:
        raise MeasurementError("the window is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError("the waveform does not cover the window")
    inside = (t > start) & (t < stop)
    stamps = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(stamps)))


def charge_per_cycle(t, current, edges, first, count):
    """Mean charge of a current over count cycles of a clock, from its edge first on.

    Each cycle runs from half a period before one edge to half a period
    before the next, so that a pulse that follows the edge falls wholly
    inside its own cycle.
    """
    edges = np.asarray(edges, dtype=float)
    if count < 1 or first < 1 or len(edges) < first + count + 1:
        raise MeasurementError(f"need {first + count + 1} edges, have {len(edges)}")
    start = 0.5 * (edges[first - 1] + edges[first])
    stop = 0.5 * (edges[first + count - 1] + edges[first + count])
    return integral(t, current, start, stop) / count


def smallest_gain_share(errors, charges, current):
    """Smallest charge step between neighbouring phase errors, as a share of current times the error step.

    errors in seconds, charges in coulombs a cycle, current in amperes. The
    points are taken in order of error, whatever order they come in.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.ndim != 1 or len(errors) < 2:
        raise MeasurementError("need two or more errors with a charge each")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise MeasurementError("an error or charge is not finite")
    if not current > 0:
        raise MeasurementError("the pump current must be positive")
    order = np.argsort(errors)
    steps = np.diff(errors[order])
    if np.any(steps <= 0):
        raise MeasurementError("two points share an error")
    return float(np.min(np.diff(charges[order]) / (steps * current)))


def zero_crossing(x, y):
    """x at which y, linear between the points, crosses zero nearest to x = 0.

    The points are sorted by x first. Fails when y never changes sign.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.ndim != 1 or len(x) < 2:
        raise MeasurementError("need two or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasurementError("a point is not finite")
    order = np.argsort(x)
    x, y = x[order], y[order]
    found = list(x[y == 0])
    for k in np.nonzero(y[:-1] * y[1:] < 0)[0]:
        found.append(x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))
    if not found:
        raise MeasurementError("y does not cross zero")
    return float(min(found, key=abs))


def level_for(levels, values, target, degree=3):
    """Level at which a polynomial fit of values against levels reaches target.

    Only a root inside the sampled levels counts, and the fit must be
    monotonic there, so a target outside the samples fails rather than
    being extrapolated.
    """
    levels = np.asarray(levels, dtype=float)
    values = np.asarray(values, dtype=float)
    if levels.shape != values.shape or levels.ndim != 1 or len(levels) < degree + 1:
        raise MeasurementError(f"need {degree + 1} or more levels with a value each")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(values)) and np.isfinite(target)):
        raise MeasurementError("a level or value is not finite")
    low, high = levels.min(), levels.max()
    centre, scale = 0.5 * (low + high), 0.5 * (high - low)
    if scale <= 0:
        raise MeasurementError("the levels do not span a range")
    fit = np.polynomial.Polynomial.fit(levels, values, degree)
    slope = fit.deriv()(np.linspace(low, high, 101))
    if not (np.all(slope > 0) or np.all(slope < 0)):
        raise MeasurementError("the fit is not monotonic over the levels")
    roots = (fit - target).roots()
    inside = [r.real for r in roots if abs(r.imag) < 1e-9 * scale and low - 1e-12 <= r.real <= high + 1e-12]
    if not inside:
        raise MeasurementError(f"{target:g} lies outside the values from {low:g} to {high:g}")
    return float(min(inside, key=lambda r: abs(r - centre)))


def smallest_swing(t, v, start, stop, level=0.0):
    """Smallest peak-to-peak of v over the whole cycles between start and stop.

    A cycle runs from one rising crossing of level to the next.
    """
    t, v = _check(t, v)
    edges = _window(crossings(t, v, level, "rise"), start, stop)
    if len(edges) < 2:
        raise MeasurementError("fewer than two rising edges in the window")
    swings = []
    for first, second in zip(edges[:-1], edges[1:]):
        inside = v[(t > first) & (t < second)]
        if len(inside) < 2:
            raise MeasurementError("a cycle holds fewer than two points")
        swings.append(float(np.max(inside) - np.min(inside)))
    return min(swings)


def edge_skews(t, i_wave, q_wave, f, start, stop, level=0.0):
    """Rising-edge and falling-edge skews of Q behind I, in degrees less 90.

    Each I edge in the window is paired with the next Q edge of the same
    direction, and the delays are averaged. Positive when Q is late.
    """
    if f <= 0:
        raise MeasurementError("need a positive frequency")
    skews = []
    for edge in ("rise", "fall"):
        i_edges = _window(crossings(t, i_wave, level, edge), start, stop)
        q_edges = crossings(t, q_wave, level, edge)
        if len(i_edges) == 0:
            raise MeasurementError(f"no {edge} of I in the window")
        k = np.searchsorted(q_edges, i_edges, side="right")
        if np.any(k >= len(q_edges)):
            raise MeasurementError(f"an I {edge} has no Q {edge} after it")
        delays = q_edges[k] - i_edges
        if np.any(delays * f >= 1.0):
            raise MeasurementError(f"Q has a gap of a whole period after an I {edge}")
        skews.append(float(np.mean(delays)) * f * 360.0 - 90.0)
    return skews[0], skews[1]


def clock_figures(t, clocks, f, start, stop, tolerance=1e-3):
    """Lowest and highest duty cycle and smallest swing over several differential clocks.

    clocks is a sequence of waveforms on the time points t, each crossing 0
    at its edges. Each must run at f within tolerance over the window, so a
    divider that stopped or runs free fails rather than giving a duty.
    Returns (lowest duty, highest duty, smallest swing, duties, swings), the
    duties as fractions.
    """
    if len(clocks) == 0:
        raise MeasurementError("no clocks")
    duties, swings = [], []
    for number, wave in enumerate(clocks):
        running = frequency(t, wave, 0.0, start, stop)
        if abs(running / f - 1) > tolerance:
            raise MeasurementError(f"clock {number} runs at {running / 1e9:.4f} GHz, not {f / 1e9:.4f} GHz")
        duties.append(duty_cycle(t, wave, 0.0, start, stop))
        swings.append(smallest_swing(t, wave, start, stop))
    return min(duties), max(duties), min(swings), duties, swings


def decision_threshold(levels, decisions):
    """Input level at which a comparator's decision flips, the side on which it is high, and the width of its dither.

    levels are the inputs at each decision and decisions the results (true
    for high). The side is the one on which the high decisions lie on
    average, +1 above the low ones and -1 below. The threshold is the
    midpoint between the innermost high and low levels, and the width is
    how far those two overlap (0 when they are cleanly apart), which is
    what a comparator that dithers near its threshold leaves. Fails when
    every decision went one way.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=bool)
    if levels.ndim != 1 or levels.shape != decisions.shape:
        raise MeasurementError("need one decision for each level")
    if not np.all(np.isfinite(levels)):
        raise MeasurementError("a level is not finite")
    high, low = levels[decisions], levels[~decisions]
    if len(high) == 0 or len(low) == 0:
        raise MeasurementError("every decision went the same way, so the threshold lies outside the levels")
    if high.mean() == low.mean():
        raise MeasurementError("high and low decisions lie at the same mean level")
    if high.mean() > low.mean():
        inner_high, inner_low, side = high.min(), low.max(), 1
    else:
        inner_high, inner_low, side = high.max(), low.min(), -1
    return 0.5 * (inner_high + inner_low), side, max(0.0, side * (inner_low - inner_high))


def _edge_times(edges, least):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or len(edges) < least:
        raise MeasurementError(f"need {least} edges or more in a 1-D list")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError("an edge time is not finite")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError("edge times do not rise")
    return edges


def clock_fit(edges):
    """Start and period of the clock fitted to the edges by least squares of time against index."""
    edges = _edge_times(edges, 2)
    index = np.arange(len(edges)) - (len(edges) - 1) / 2
    period = float(np.sum(index * (edges - edges.mean())) / np.sum(index ** 2))
    return float(edges.mean() - period * (len(edges) - 1) / 2), period


def edge_jitter(edges):
    """RMS of each edge's deviation from the clock fitted to all of them.

    A clean clock at any period gives zero, so a frequency error does not
    count. Needs three edges or more.
    """
    edges = _edge_times(edges, 3)
    start, period = clock_fit(edges)
    deviation = edges - (start + period * np.arange(len(edges)))
    return float(np.sqrt(np.mean(deviation ** 2)))


def period_jitter(edges):
    """RMS of each period's deviation from the mean period. Needs three edges or more."""
    periods = np.diff(_edge_times(edges, 3))
    return float(np.sqrt(np.mean((periods - periods.mean()) ** 2)))
