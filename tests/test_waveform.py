import math
from pathlib import Path

import numpy as np
import pytest

from dawnquad import waveform as wf

CASES = Path(__file__).parent / "cases"


def square(t, f, duty=0.5, delay=0.0, edge=20e-12, low=0.0, high=1.2):
    """Trapezoid clock with linear edges, rising at delay."""
    period = 1.0 / f
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return low + (high - low) * (rise - fall)


def grid(stop, step=1e-12):
    return np.arange(0, stop, step)


# crossings

def test_crossings_of_a_sine():
    t = grid(4e-9)
    v = np.cos(2 * math.pi * 1e9 * t)
    rise = wf.crossings(t, v, 0.0, "rise")
    fall = wf.crossings(t, v, 0.0, "fall")
    assert np.allclose(rise, [0.75e-9, 1.75e-9, 2.75e-9, 3.75e-9], atol=1e-15)
    assert np.allclose(fall, [0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9], atol=1e-15)


def test_crossings_interpolate_between_coarse_points():
    t = np.array([0.0, 10e-12, 20e-12])
    v = np.array([0.0, 0.4, 1.2])
    assert wf.crossings(t, v, 0.6)[0] == pytest.approx(12.5e-12, abs=1e-18)


def test_crossings_refuse_unequal_arrays():
    with pytest.raises(wf.MeasurementError):
        wf.crossings(np.arange(5.0), np.arange(4.0), 0.5)


def test_crossings_refuse_time_that_falls():
    with pytest.raises(wf.MeasurementError):
        wf.crossings(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0]), 0.5)


def test_crossings_refuse_nan():
    with pytest.raises(wf.MeasurementError):
        wf.crossings(np.arange(4.0), np.array([0.0, np.nan, 1.0, 0.0]), 0.5)


# period and frequency

def test_frequency_of_a_4ghz_clock():
    t = grid(5e-9, 0.5e-12)
    v = square(t, 4e9, delay=13e-12)
    assert wf.frequency(t, v, 0.6) == pytest.approx(4e9, rel=1e-6)
    assert wf.period(t, v, 0.6) == pytest.approx(250e-12, rel=1e-6)


def test_period_needs_two_edges():
    t = grid(0.3e-9)
    with pytest.raises(wf.MeasurementError):
        wf.period(t, square(t, 4e9, delay=0.1e-9), 0.6)


# ratio

def test_ratio_of_32():
    t = grid(42e-9, 0.5e-12)
    fast = wf.crossings(t, square(t, 7.84e9, delay=3e-12), 0.6)
    slow = wf.crossings(t, square(t, 7.84e9 / 32, delay=90e-12), 0.6)
    assert wf.ratio(fast, slow, 8) == pytest.approx(32.0, abs=1e-4)


def test_ratio_sees_a_slow_oscillator():
    t = grid(42e-9, 0.5e-12)
    fast = wf.crossings(t, square(t, 7.80e9), 0.6)
    slow = wf.crossings(t, square(t, 7.84e9 / 32, delay=90e-12), 0.6)
    assert wf.ratio(fast, slow, 8) == pytest.approx(32 * 7.80 / 7.84, abs=1e-3)


def test_ratio_needs_enough_slow_edges():
    with pytest.raises(wf.MeasurementError):
        wf.ratio(np.arange(100.0), np.array([1.0, 33.0]), 2)


def test_ratio_needs_the_fast_clock_to_cover_the_window():
    with pytest.raises(wf.MeasurementError):
        wf.ratio(np.arange(10.0, 40.0), np.array([5.0, 20.0, 35.0]), 2)


# mean over whole clock cycles

def _rippled_ramp():
    """0.7 V rising 2 mV/ns, with 15 mV of ripple at twice an 8 GHz clock."""
    t = np.arange(0.0, 4e-9, 1e-13)
    v = 0.7 + 2e6 * t + 0.015 * np.sin(2 * math.pi * 16e9 * t + 0.4)
    edges = np.arange(0.0, 4e-9, 125e-12) + 20e-12
    return t, v, edges


def test_mean_over_cycles_removes_the_ripple():
    t, v, edges = _rippled_ramp()
    end = 3.0e-9
    # last edge by 3.0 ns is 2.895 ns; one cycle back is 2.770 ns
    expected = 0.7 + 2e6 * (2.770e-9 + 2.895e-9) / 2
    assert wf.mean_over_cycles(t, v, edges, end) == pytest.approx(expected, abs=2e-6)
    assert abs(np.interp(end, t, v) - expected) > 5e-3


def test_mean_over_cycles_takes_the_cycles_before_the_end():
    t, v, edges = _rippled_ramp()
    one = wf.mean_over_cycles(t, v, edges, 3.0e-9, cycles=1)
    four = wf.mean_over_cycles(t, v, edges, 3.0e-9, cycles=4)
    # four cycles reach back further on a rising ramp, so their mean is lower
    assert one - four == pytest.approx(2e6 * 1.5 * 125e-12, abs=2e-6)


def test_mean_over_cycles_needs_enough_edges():
    t, v, edges = _rippled_ramp()
    with pytest.raises(wf.MeasurementError):
        wf.mean_over_cycles(t, v, edges, 100e-12)


def test_mean_over_cycles_refuses_a_short_record():
    t, v, edges = _rippled_ramp()
    with pytest.raises(wf.MeasurementError):
        wf.mean_over_cycles(t[t > 1e-9], v[t > 1e-9], edges, 1.1e-9, cycles=2)


def test_mean_over_cycles_refuses_nan():
    t, v, edges = _rippled_ramp()
    v[500] = np.nan
    with pytest.raises(wf.MeasurementError):
        wf.mean_over_cycles(t, v, edges, 3.0e-9)


# ripple at twice the clock

def _rippled_control(first=0.010, second=0.010):
    """0.6 V falling 3 mV/ns, ripple at twice an 8 GHz clock (amplitude first, then second
    after 2 ns), and 4 mV at a quarter of the clock as from a divider."""
    t = np.arange(0.0, 4e-9, 1e-13)
    amplitude = np.where(t < 2e-9, first, second)
    v = (0.6 - 3e6 * t + amplitude * np.sin(2 * math.pi * 16e9 * t + 0.3)
         + 0.004 * np.sin(2 * math.pi * 2e9 * t + 1.1))
    edges = np.arange(0.0, 4e-9, 125e-12) + 20e-12
    return t, v, edges


def test_ripple_is_the_peak_to_peak():
    t, v, edges = _rippled_control()
    assert wf.ripple(t, v, edges, 3.0e-9) == pytest.approx(0.020, abs=2e-4)


def test_ripple_is_not_the_amplitude_or_the_slope():
    t = np.arange(0.0, 4e-9, 1e-13)
    edges = np.arange(0.0, 4e-9, 125e-12) + 20e-12
    flat = wf.ripple(t, 0.6 - 3e6 * t, edges, 3.0e-9)
    assert flat == pytest.approx(0.0, abs=1e-6)
    t, v, edges = _rippled_control(first=0.005, second=0.005)
    assert wf.ripple(t, v, edges, 3.0e-9) == pytest.approx(0.010, abs=2e-4)


def test_ripple_follows_uneven_cycles():
    t = np.arange(0.0, 4e-9, 1e-13)
    edges = np.cumsum(np.where(np.arange(32) % 2, 124e-12, 126e-12))
    phase = np.interp(t, edges, np.arange(len(edges)))
    v = 0.7 + 0.006 * np.cos(4 * math.pi * phase)
    assert wf.ripple(t, v, edges, 3.5e-9, cycles=4) == pytest.approx(0.012, abs=2e-4)


@pytest.mark.parametrize("ends", [[1.8e-9, 3.8e-9], [3.8e-9, 1.8e-9]])
def test_ripple_takes_the_worst_window_in_either_order(ends):
    t, v, edges = _rippled_control(first=0.003, second=0.010)
    assert wf.ripple(t, v, edges, ends) == pytest.approx(0.020, abs=2e-4)
    t, v, edges = _rippled_control(first=0.010, second=0.003)
    assert wf.ripple(t, v, edges, ends) == pytest.approx(0.020, abs=2e-4)


def test_ripple_needs_enough_edges():
    t, v, edges = _rippled_control()
    with pytest.raises(wf.MeasurementError):
        wf.ripple(t, v, edges, 0.5e-9)


def test_ripple_refuses_a_truncated_record():
    t, v, edges = _rippled_control()
    keep = t < 2.5e-9
    with pytest.raises(wf.MeasurementError):
        wf.ripple(t[keep], v[keep], edges, 3.0e-9)


def test_ripple_refuses_garbled_values():
    t, v, edges = _rippled_control()
    v[20000] = np.nan
    with pytest.raises(wf.MeasurementError):
        wf.ripple(t, v, edges, 3.0e-9)


def test_ripple_refuses_no_windows():
    t, v, edges = _rippled_control()
    with pytest.raises(wf.MeasurementError):
        wf.ripple(t, v, edges, [])


# edge offsets and worst deviation

def test_edge_offset_sign_and_size():
    reference = np.arange(10) * 4e-9 + 1e-9
    late = reference + 50e-12
    early = reference - 30e-12
    assert np.allclose(wf.edge_offsets(reference, late), 50e-12)
    assert np.allclose(wf.edge_offsets(reference, early), -30e-12)


def test_edge_offset_picks_the_nearest_edge():
    reference = np.array([1.0, 2.0, 3.0])
    other = np.array([0.9, 1.95, 3.2, 3.9])
    assert np.allclose(wf.edge_offsets(reference, other), [-0.1, -0.05, 0.2])


@pytest.mark.parametrize("values", [[1.0, 2.0, 3.0, 10.0], [10.0, 3.0, 2.0, 1.0]])
def test_worst_deviation_in_either_order(values):
    assert wf.worst_deviation(values) == pytest.approx(6.0)


@pytest.mark.parametrize("values", [[-7.0, 0.0, 1.0], [1.0, 0.0, -7.0]])
def test_worst_deviation_below_the_mean(values):
    assert wf.worst_deviation(values) == pytest.approx(5.0)


def test_worst_deviation_of_nothing_fails():
    with pytest.raises(wf.MeasurementError):
        wf.worst_deviation([])


# duty cycle

@pytest.mark.parametrize("duty", [0.3, 0.5, 0.52])
def test_duty_cycle(duty):
    t = grid(3e-9, 0.25e-12)
    v = square(t, 4e9, duty=duty, delay=7e-12, edge=10e-12) - 0.6
    assert wf.duty_cycle(t, v) == pytest.approx(duty, abs=2e-4)


def test_duty_cycle_refuses_a_flat_line():
    t = grid(1e-9)
    with pytest.raises(wf.MeasurementError):
        wf.duty_cycle(t, np.zeros_like(t))


# quadrature

@pytest.mark.parametrize("lag", [92.0, 88.0, -90.0])
def test_quadrature_lag(lag):
    f = 4e9
    t = grid(3e-9, 0.5e-12)
    i_wave = square(t, f, edge=25e-12) - 0.6
    q_wave = square(t, f, edge=25e-12, delay=lag / 360 / f) - 0.6
    assert wf.quadrature_lag(t, i_wave, q_wave, f, 0.2e-9, 8) == pytest.approx(lag, abs=0.01)


def test_quadrature_lag_refuses_a_short_record():
    t = grid(1e-9)
    v = np.sin(2 * math.pi * 4e9 * t)
    with pytest.raises(wf.MeasurementError):
        wf.quadrature_lag(t, v, v, 4e9, 0.2e-9, 8)


@pytest.mark.parametrize("lag,skew", [(93.0, 3.0), (86.0, -4.0)])
def test_quadrature_skew_is_positive_when_q_is_late(lag, skew):
    f = 3.92e9
    t = grid(4e-9, 0.5e-12)
    i_wave = square(t, f, edge=30e-12) - 0.6
    q_wave = square(t, f, edge=30e-12, delay=lag / 360 / f) - 0.6
    assert wf.quadrature_skew(t, i_wave, q_wave, f, 0.3e-9, 12) == pytest.approx(skew, abs=0.01)


def test_quadrature_skew_swaps_sign_with_i_and_q():
    f = 3.92e9
    t = grid(4e-9, 0.5e-12)
    i_wave = square(t, f, edge=30e-12) - 0.6
    q_wave = square(t, f, edge=30e-12, delay=92.0 / 360 / f) - 0.6
    assert wf.quadrature_skew(t, q_wave, i_wave, f, 0.3e-9, 12) == pytest.approx(-182.0, abs=0.01)


# trim curve

TRIM_CODES = [-31, -16, -8, -4, -1, 0, 1, 4, 8, 16, 31]


def test_trim_figures_of_an_even_trim():
    skews = [0.5 + 0.25 * code for code in TRIM_CODES]
    up, down, step, reversals = wf.trim_figures(TRIM_CODES, skews)
    assert up == pytest.approx(7.75)
    assert down == pytest.approx(7.75)
    assert step == pytest.approx(0.25)
    assert reversals == 0


@pytest.mark.parametrize("flip", [False, True])
def test_trim_figures_take_the_steepest_step_in_either_order(flip):
    # 0.2 a code everywhere, but 0.4 a code between two neighbours at one end
    skews = [0.2 * code for code in TRIM_CODES]
    if flip:
        skews[0] -= 3.0
    else:
        skews[-1] += 3.0
    up, down, step, reversals = wf.trim_figures(TRIM_CODES, skews)
    assert step == pytest.approx(0.4)
    assert (up, down) == pytest.approx((6.2, 9.2) if flip else (9.2, 6.2))
    assert reversals == 0


def test_trim_figures_count_reversals_and_a_wrong_direction():
    skews = [0.2 * code for code in TRIM_CODES]
    skews[6] = -0.1
    assert wf.trim_figures(TRIM_CODES, skews)[3] == 1
    up, down, _, reversals = wf.trim_figures(TRIM_CODES, [-s for s in skews])
    assert up < 0 and down < 0
    assert reversals == 9


@pytest.mark.parametrize("codes,skews", [
    ([-31, 0, 31], [0.0, 1.0]),
    ([-31, 31, 0], [0.0, 1.0, 2.0]),
    ([1, 4, 31], [0.0, 1.0, 2.0]),
    ([-31, -1, 31], [0.0, 1.0, 2.0]),
    ([-31.0, 0.0, 31.0], [0.0, 1.0, 2.0]),
    ([-31, 0, 31], [0.0, float("nan"), 2.0]),
])
def test_trim_figures_refuse_a_damaged_curve(codes, skews):
    with pytest.raises(wf.MeasurementError):
        wf.trim_figures(codes, skews)


# spur

@pytest.mark.parametrize("lower,upper", [(1e-3, 3e-3), (3e-3, 1e-3)])
def test_spur_takes_the_larger_sideband(lower, upper):
    carrier, offset = 8e9, 250e6
    t = grid(12.5e-9, 1e-12)
    v = (np.cos(2 * math.pi * carrier * t)
         + lower * np.cos(2 * math.pi * (carrier - offset) * t)
         + upper * np.cos(2 * math.pi * (carrier + offset) * t))
    expected = 20 * math.log10(3e-3)
    assert wf.spur_dbc(t, v, carrier, offset, 0.0, 3) == pytest.approx(expected, abs=0.05)


def test_spur_refuses_a_window_the_carrier_does_not_fit():
    t = grid(12.5e-9, 1e-12)
    v = np.cos(2 * math.pi * 8e9 * t)
    with pytest.raises(wf.MeasurementError):
        wf.spur_dbc(t, v, 8.01e9, 245e6, 0.0, 2)


# tables written by ngspice

def test_table_reads_the_clean_case():
    table = wf.read_table(CASES / "clock_table.txt", ["time", "v(ref)", "v(fb)"])
    assert len(table["time"]) == 401
    assert wf.frequency(table["time"], table["v(ref)"], 0.6) == pytest.approx(1e9, rel=1e-4)
    offsets = wf.edge_offsets(wf.crossings(table["time"], table["v(ref)"], 0.6),
                              wf.crossings(table["time"], table["v(fb)"], 0.6))
    assert offsets[0] == pytest.approx(50e-12, abs=0.1e-12)


@pytest.mark.parametrize("name", ["clock_table_truncated.txt", "clock_table_garbled.txt"])
def test_table_refuses_damaged_cases(name):
    with pytest.raises(wf.MeasurementError):
        wf.read_table(CASES / name)


def test_table_refuses_a_missing_column():
    with pytest.raises(wf.MeasurementError):
        wf.read_table(CASES / "clock_table.txt", ["time", "v(tank_p)"])


def test_table_refuses_an_empty_file(tmp_path):
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(wf.MeasurementError):
        wf.read_table(empty)
