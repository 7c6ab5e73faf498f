import math

import numpy as np
import pytest

from dawnquad import fits, linear
from dawnquad.deck import BenchError

R, C1, C2 = 14e3, 24e-12, 0.6e-12
ICP = 200e-6
RATIO = 32


def gain_for(crossover, r=R, c1=C1, c2=C2, ratio=RATIO):
    """Icp times Kvco in A Hz/V that puts |T| = 1 at crossover, without delay or pole.

    |T| = Icp Kvco / N . sqrt(1 + (b w)^2) / (w^2 (C1 + C2) sqrt(1 + (b w C2/(C1 + C2))^2)), b = R C1.
    """
    omega = 2 * math.pi * crossover
    b = r * c1
    share = c2 / (c1 + c2)
    return ratio * omega ** 2 * (c1 + c2) * math.sqrt(1 + (b * omega * share) ** 2) / math.sqrt(1 + (b * omega) ** 2)


def margin_for(crossover, r=R, c1=C1, c2=C2):
    omega = 2 * math.pi * crossover
    b = r * c1
    return math.degrees(math.atan(b * omega) - math.atan(b * omega / ((c1 + c2) / c2)))


def loop(**changes):
    values = dict(icp=ICP, r=R, c1=C1, c2=C2, kvco=gain_for(3e6) / ICP, ratio=RATIO)
    values.update(changes)
    return linear.Loop(**values)


# crossover and margin

def test_crossover_and_margin_of_a_known_loop():
    model = loop()
    assert linear.bandwidth(model) == pytest.approx(3e6, rel=1e-6)
    assert linear.phase_margin(model) == pytest.approx(margin_for(3e6), abs=1e-6)


def test_peak_margin_between_zero_and_pole():
    # At the geometric mean of the zero and the pole the margin is
    # atan(sqrt(41)) - atan(1/sqrt(41)) for C1/C2 = 40.
    peak = 1 / (2 * math.pi * R * C1 * math.sqrt(C2 / (C1 + C2)))
    model = loop(kvco=gain_for(peak) / ICP)
    assert linear.bandwidth(model) == pytest.approx(peak, rel=1e-6)
    expected = math.degrees(math.atan(math.sqrt(41)) - math.atan(1 / math.sqrt(41)))
    assert expected == pytest.approx(72.247, abs=1e-3)
    assert linear.phase_margin(model) == pytest.approx(expected, abs=1e-6)


def test_plan_figures():
    model = loop(kvco=220e6)
    assert linear.bandwidth(model) == pytest.approx(2.991e6, rel=1e-3)
    assert linear.phase_margin(model) == pytest.approx(72.246, abs=1e-2)


def test_gain_scales_the_crossover_the_right_way():
    low = linear.bandwidth(loop(icp=ICP / 2))
    high = linear.bandwidth(loop(icp=ICP * 2))
    assert low < 3e6 < high
    assert high / low == pytest.approx(linear.bandwidth(loop(kvco=loop().kvco * 2)) / low, rel=1e-9)


def test_delay_costs_its_phase_and_keeps_the_crossover():
    model = loop(delay=2.8e-9)
    assert linear.bandwidth(model) == pytest.approx(3e6, rel=1e-6)
    assert linear.phase_margin(model) == pytest.approx(margin_for(3e6) - 360 * 3e6 * 2.8e-9, abs=1e-6)


def test_varactor_pole_lowers_gain_and_phase():
    model = loop(pole=30e6)
    crossover = linear.bandwidth(model)
    assert crossover < 3e6
    assert abs(linear.open_loop(model, crossover)) == pytest.approx(1, abs=1e-9)
    expected = margin_for(crossover) - math.degrees(math.atan(crossover / 30e6))
    assert linear.phase_margin(model) == pytest.approx(expected, abs=1e-6)


def test_pole_at_infinity_is_no_pole():
    assert linear.phase_margin(loop(pole=math.inf)) == pytest.approx(margin_for(3e6), abs=1e-9)


# missing or garbled inputs

def test_missing_input_fails():
    with pytest.raises(TypeError):
        linear.Loop(icp=ICP, r=R, c1=C1, kvco=220e6, ratio=RATIO)


@pytest.mark.parametrize("name, value", [("icp", -ICP), ("r", 0.0), ("c1", math.nan), ("c2", math.inf),
                                         ("kvco", -220e6), ("kvco", "220e6"), ("ratio", 0), ("ratio", 32.5),
                                         ("delay", -1e-9), ("delay", math.nan), ("pole", 0.0)])
def test_garbled_input_fails(name, value):
    with pytest.raises(linear.ModelError):
        loop(**{name: value})


def test_no_crossing_in_range_fails():
    with pytest.raises(linear.ModelError):
        linear.bandwidth(loop(icp=1e-20))


# filter fit

FREQUENCIES = np.logspace(4, math.log10(60e6), 60)


def test_filter_fit_recovers_the_network():
    admittance = fits.filter_admittance(FREQUENCIES, 13.2e3, 25.1e-12, 0.57e-12, 2e-7)
    r, c1, c2, conductance = fits.fit_filter(FREQUENCIES, admittance)
    assert r == pytest.approx(13.2e3, rel=1e-4)
    assert c1 == pytest.approx(25.1e-12, rel=1e-4)
    assert c2 == pytest.approx(0.57e-12, rel=1e-4)
    assert conductance == pytest.approx(2e-7, rel=1e-3)


def test_filter_fit_tells_c1_from_c2():
    admittance = fits.filter_admittance(FREQUENCIES, R, 0.6e-12 * 40, 0.3e-12)
    r, c1, c2, _ = fits.fit_filter(FREQUENCIES, admittance)
    assert (c1, c2) == (pytest.approx(24e-12, rel=1e-4), pytest.approx(0.3e-12, rel=1e-4))


def test_filter_fit_fails_on_garbled_points():
    admittance = fits.filter_admittance(FREQUENCIES, R, C1, C2)
    admittance[10] = math.nan
    with pytest.raises(BenchError):
        fits.fit_filter(FREQUENCIES, admittance)
    with pytest.raises(BenchError):
        fits.fit_filter(FREQUENCIES[:5], fits.filter_admittance(FREQUENCIES[:5], R, C1, C2))


def test_filter_fit_fails_on_a_plain_capacitor():
    with pytest.raises(BenchError):
        fits.fit_filter(FREQUENCIES, 2j * math.pi * FREQUENCIES * 1e-12)


# varactor filter pole

WIDE = np.logspace(4, 10, 121)


def test_pole_fit_finds_the_pole():
    transfer = 1 / (1 + 1j * WIDE / 320e6)
    assert fits.fit_pole(WIDE, transfer) == pytest.approx(320e6, rel=1e-6)


def test_pole_fit_fails_without_a_pole_in_the_sweep():
    with pytest.raises(BenchError):
        fits.fit_pole(WIDE, np.ones_like(WIDE, dtype=complex))


def test_pole_fit_fails_on_two_poles():
    transfer = 1 / (1 + 1j * WIDE / 320e6) ** 2
    with pytest.raises(BenchError):
        fits.fit_pole(WIDE, transfer)


# oscillator slope

def test_slope_at_the_lock_point():
    volts = np.array([0.5, 0.55, 0.6, 0.65, 0.7])
    frequencies = 7.84e9 + 220e6 * (volts - 0.6) - 400e6 * (volts - 0.6) ** 2
    assert fits.slope_at(volts, frequencies, 0.62) == pytest.approx(220e6 - 2 * 400e6 * 0.02, rel=1e-9)
    assert fits.slope_at(volts[::-1], frequencies[::-1], 0.62) == pytest.approx(204e6, rel=1e-9)


def test_slope_fails_on_too_few_or_garbled_points():
    with pytest.raises(BenchError):
        fits.slope_at([0.5, 0.6], [7.8e9, 7.82e9], 0.55)
    with pytest.raises(BenchError):
        fits.slope_at([0.5, 0.6, 0.7], [7.8e9, math.nan, 7.84e9], 0.6)
    with pytest.raises(BenchError):
        fits.slope_at([0.5, 0.6, 0.7], [7.8e9, 7.82e9, 7.84e9], 0.8)


# charge and delays

def pulses(period, width, height, cycles, start=0.0, step=1e-12):
    time = np.arange(start, start + cycles * period, step)
    phase = np.mod(time - start, period)
    return time, np.where((phase >= period / 4) & (phase < period / 4 + width), height, 0.0)


def test_charge_per_cycle_of_a_pulse_train():
    time, current = pulses(4e-9, 150e-12, 20e-6, 6)
    assert fits.charge_per_cycle(time, current, 4e-9, 4e-9, 4) == pytest.approx(3e-15, rel=1e-2)
    assert fits.charge_per_cycle(time, -current, 4e-9, 4e-9, 4) == pytest.approx(-3e-15, rel=1e-2)


def test_charge_fails_past_the_waveform():
    time, current = pulses(4e-9, 150e-12, 20e-6, 3)
    with pytest.raises(BenchError):
        fits.charge_per_cycle(time, current, 4e-9, 4e-9, 4)


def test_response_delay_and_no_response():
    time = np.arange(0, 2e-9, 1e-12)
    current = np.clip((time - 1.1e-9) / 100e-12, 0, 1) * 200e-6
    assert fits.response_delay(time, current, 1e-9, 100e-6) == pytest.approx(150e-12, abs=1e-15)
    with pytest.raises(BenchError):
        fits.response_delay(time, current, 1e-9, 300e-6)


def square(time, period, delay, level=1.0):
    return np.where(np.mod(time - delay, period) < period / 2, level, 0.0)


def test_chain_delay_adds_the_stages():
    time = np.arange(0, 40e-9, 1e-12)
    tank = square(time, 0.125e-9, 0.0)
    half = square(time, 0.25e-9, 40e-12)
    quarter = square(time, 0.5e-9, 40e-12 + 60e-12)
    slow = square(time, 4e-9, 40e-12 + 60e-12 + 200e-12)
    waves = [(time, tank, 0.5), (time, half, 0.5), (time, quarter, 0.5), (time, slow, 0.5)]
    assert fits.chain_delay(waves, start=10e-9) == pytest.approx(300e-12, abs=2e-12)
    with pytest.raises(BenchError):
        fits.chain_delay(waves[:1], start=10e-9)
    with pytest.raises(BenchError):
        fits.chain_delay(waves, start=50e-9)


def test_chain_delay_past_half_an_input_period():
    # 70 ps behind a clock whose half period is 62.5 ps: the crossing 7.5 ps
    # before the edge is not the one that caused it.
    time = np.arange(0, 20e-9, 0.5e-12)
    tank = square(time, 0.125e-9, 0.0)
    half = square(time, 0.25e-9, 70e-12)
    waves = [(time, tank, 0.5), (time, half, 0.5)]
    assert fits.chain_delay(waves, start=10e-9) == pytest.approx(70e-12, abs=1e-12)
