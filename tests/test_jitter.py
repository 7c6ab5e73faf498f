import math

import numpy as np
import pytest

from dawnquad import waveform as wf

PERIOD = 127.5e-12
OFFSET = 0.3e-12


def clock(count, period=PERIOD, start=1e-9):
    return start + period * np.arange(count)


# edge jitter against a fitted clock

def test_alternating_edges():
    # Even count: the line through (-1)^k keeps 3/(N^2 - 1) of its power, so
    # what is left is OFFSET * sqrt(1 - 3/(N^2 - 1)).
    count = 100
    edges = clock(count) + OFFSET * (-1.0) ** np.arange(count)
    expected = OFFSET * math.sqrt(1 - 3 / (count ** 2 - 1))
    assert wf.edge_jitter(edges) == pytest.approx(expected, rel=1e-9)


def test_sinusoidal_edges():
    # Whole periods of a sine of amplitude OFFSET leave OFFSET/sqrt(2), less
    # the small part that the line takes up over 32 periods.
    count = 32 * 16
    edges = clock(count) + OFFSET * np.sin(2 * math.pi * np.arange(count) / 16)
    assert wf.edge_jitter(edges) == pytest.approx(OFFSET / math.sqrt(2), rel=2e-3)


def test_frequency_error_is_not_jitter():
    for period in (PERIOD * 1.01, PERIOD * 0.97):
        assert wf.edge_jitter(clock(200, period)) < 1e-22


def test_ramp_in_period_is_jitter():
    # t = k T + a k^2: after the line, a quadratic of a N^2 spread is left
    count = 50
    k = np.arange(count)
    edges = clock(count) + 1e-15 * k ** 2
    fit = np.polyval(np.polyfit(k, 1e-15 * k ** 2, 1), k)
    expected = math.sqrt(np.mean((1e-15 * k ** 2 - fit) ** 2))
    assert wf.edge_jitter(edges) == pytest.approx(expected, rel=1e-6)


def test_clock_fit_of_a_clean_clock():
    start, period = wf.clock_fit(clock(10, PERIOD, 2e-9))
    assert start == pytest.approx(2e-9, rel=1e-12)
    assert period == pytest.approx(PERIOD, rel=1e-12)


# period jitter

def test_period_jitter_of_alternating_edges():
    # odd count: periods of T - 2a and T + 2a in equal numbers
    count = 101
    edges = clock(count) + OFFSET * (-1.0) ** np.arange(count)
    assert wf.period_jitter(edges) == pytest.approx(2 * OFFSET, rel=1e-9)


def test_period_jitter_of_one_late_edge():
    # one edge late by d: periods T + d and T - d among N - 1
    count = 11
    edges = clock(count)
    edges[5] += OFFSET
    periods = count - 1
    expected = OFFSET * math.sqrt(2 / periods)
    assert wf.period_jitter(edges) == pytest.approx(expected, rel=1e-6)


def test_period_jitter_of_a_clean_clock():
    assert wf.period_jitter(clock(40, PERIOD * 1.02)) < 1e-22


# refused inputs

@pytest.mark.parametrize("measure", [wf.edge_jitter, wf.period_jitter])
def test_too_few_edges(measure):
    with pytest.raises(wf.MeasurementError):
        measure(clock(2))


@pytest.mark.parametrize("measure", [wf.edge_jitter, wf.period_jitter])
def test_edges_that_do_not_rise(measure):
    edges = clock(10)
    edges[[3, 4]] = edges[[4, 3]]
    with pytest.raises(wf.MeasurementError):
        measure(edges)


@pytest.mark.parametrize("measure", [wf.edge_jitter, wf.period_jitter])
def test_repeated_edge(measure):
    edges = clock(10)
    edges[6] = edges[5]
    with pytest.raises(wf.MeasurementError):
        measure(edges)


@pytest.mark.parametrize("measure", [wf.edge_jitter, wf.period_jitter])
@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_edge_that_is_not_finite(measure, bad):
    edges = clock(10)
    edges[4] = bad
    with pytest.raises(wf.MeasurementError):
        measure(edges)


@pytest.mark.parametrize("measure", [wf.edge_jitter, wf.period_jitter])
def test_edges_not_one_dimensional(measure):
    with pytest.raises(wf.MeasurementError):
        measure(clock(12).reshape(3, 4))
