import re

import numpy as np
import pytest

from dawnquad import behavioural as bh
from dawnquad.deck import BenchError


class FakeCorner:
    vdd = 1.2
    fref = 250e6


def cubic(v):
    dv = v - 0.6
    return 7.84e9 + 220e6 * dv - 90e6 * dv ** 2 + 40e6 * dv ** 3


# tuning curve

def test_tuning_recovers_a_cubic():
    volts = np.linspace(0.4, 0.8, 7)
    tuning = bh.Tuning.fit(volts, cubic(volts), 0.6, 1.2)
    assert tuning.coefficients == pytest.approx((7.84e9, 220e6, -90e6, 40e6), rel=1e-6)
    assert tuning(0.7) == pytest.approx(cubic(0.7), rel=1e-12)
    assert tuning.slope(0.6) == pytest.approx(220e6, rel=1e-6)


def test_tuning_is_flat_outside_the_control_range():
    volts = np.linspace(0.4, 0.8, 5)
    tuning = bh.Tuning.fit(volts, cubic(volts), 0.6, 1.2)
    assert tuning(0.1) == pytest.approx(tuning(0.3))
    assert tuning(1.1) == pytest.approx(tuning(0.9))
    assert tuning(0.3) < tuning(0.9)
    assert tuning.slope(0.2) == pytest.approx(tuning.slope(0.3))


def test_tuning_needs_five_voltages():
    volts = np.array([0.5, 0.55, 0.6, 0.65])
    with pytest.raises(BenchError):
        bh.Tuning.fit(volts, cubic(volts), 0.6, 1.2)
    with pytest.raises(BenchError):
        bh.Tuning.fit([0.5, 0.5, 0.6, 0.7, 0.8], cubic(np.array([0.5, 0.5, 0.6, 0.7, 0.8])), 0.6, 1.2)


def test_tuning_refuses_a_garbled_point():
    volts = np.linspace(0.4, 0.8, 5)
    frequencies = cubic(volts)
    frequencies[2] = np.nan
    with pytest.raises(BenchError):
        bh.Tuning.fit(volts, frequencies, 0.6, 1.2)
    with pytest.raises(BenchError):
        bh.Tuning.fit(volts, frequencies[:4], 0.6, 1.2)


# agreement

def test_agreement_of_a_known_difference():
    transistor = 100e-12 * np.exp(-np.arange(60) / 10.0)
    model = transistor.copy()
    model[5] += 10e-12
    assert bh.agreement(model, transistor) == pytest.approx(10.0, rel=1e-9)


def test_agreement_takes_the_largest_difference_in_either_order():
    transistor = np.full(60, 50e-12)
    early = transistor.copy()
    early[3] -= 4e-12
    early[40] += 9e-12
    late = transistor.copy()
    late[3] += 9e-12
    late[40] -= 4e-12
    assert bh.agreement(early, transistor) == pytest.approx(18.0, rel=1e-9)
    assert bh.agreement(late, transistor) == pytest.approx(18.0, rel=1e-9)


def test_agreement_is_a_share_of_the_step_magnitude():
    transistor = np.full(60, -80e-12)
    model = transistor + 8e-12
    assert bh.agreement(model, transistor) == pytest.approx(10.0, rel=1e-9)


def test_agreement_compares_only_common_cycles():
    transistor = np.full(80, 100e-12)
    model = np.full(60, 100e-12)
    assert bh.agreement(model, transistor) == 0.0


def test_agreement_fails_on_short_or_garbled_runs():
    transistor = np.full(60, 100e-12)
    with pytest.raises(BenchError):
        bh.agreement(transistor[:10], transistor)
    garbled = transistor.copy()
    garbled[30] = np.nan
    with pytest.raises(BenchError):
        bh.agreement(garbled, transistor)
    with pytest.raises(BenchError):
        bh.agreement(transistor, np.zeros(60))


# phase errors at the detector

def clock(t, period, delay, edge=30e-12):
    phase = np.mod(t - delay, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - period / 2) / edge, 0, 1)
    return 1.2 * (rise - fall)


def test_phase_errors_sign_and_size():
    t = np.arange(0, 20.1e-9, 1e-12)
    table = {"time": t, "v(ref_buf)": clock(t, 4e-9, 1e-9), "v(fb)": clock(t, 4e-9, 1.025e-9)}
    offsets = bh.phase_errors(FakeCorner(), table)
    assert len(offsets) == 5
    assert np.allclose(offsets, 25e-12, atol=0.1e-12)
    table["v(fb)"] = clock(t, 4e-9, 0.975e-9)
    assert np.allclose(bh.phase_errors(FakeCorner(), table), -25e-12, atol=0.1e-12)


def test_phase_errors_leave_out_a_reference_edge_at_the_end():
    t = np.arange(0, 17.1e-9, 1e-12)
    table = {"time": t, "v(ref_buf)": clock(t, 4e-9, 1e-9), "v(fb)": clock(t, 4e-9, 1.1e-9)}
    offsets = bh.phase_errors(FakeCorner(), table)
    assert len(offsets) == 4
    assert np.allclose(offsets, 100e-12, atol=0.1e-12)


# deck template

def test_template_fills_every_field():
    volts = np.linspace(0.4, 0.8, 5)
    model = bh.Model(5, bh.Tuning.fit(volts, cubic(volts), 0.6, 1.2), 300e6, 0.9e-9, 110e-12)
    text = bh.model_netlist(FakeCorner(), model, 0.61)
    assert not re.search(r"[{}]", text)
    assert "f0=7840000000" in text
    assert "phase0=0.75" in text
    assert "ratio=32" in text
    assert "delay=9e-10" in text
    assert "first=13" in text


def test_template_sharpness_gives_the_fb_edge():
    volts = np.linspace(0.4, 0.8, 5)
    model = bh.Model(5, bh.Tuning.fit(volts, cubic(volts), 0.6, 1.2), 300e6, 0.9e-9, 110e-12)
    text = bh.model_netlist(FakeCorner(), model, 0.61)
    sharpness = float(re.search(r"sharpness=(\S+)", text).group(1))
    period = 32 / cubic(0.61)
    time = np.linspace(-0.1 * period, 0.1 * period, 200001)
    wave = 0.5 * (1 + np.tanh(sharpness * np.sin(2 * np.pi * time / period)))
    rise = np.interp(0.8, wave, time) - np.interp(0.2, wave, time)
    assert rise == pytest.approx(0.6 * 110e-12, rel=1e-3)


def test_template_refuses_an_edge_of_no_length():
    volts = np.linspace(0.4, 0.8, 5)
    model = bh.Model(5, bh.Tuning.fit(volts, cubic(volts), 0.6, 1.2), 300e6, 0.9e-9, 0.0)
    with pytest.raises(BenchError):
        bh.model_netlist(FakeCorner(), model, 0.61)


# fb edge

def test_ramp_of_known_edges():
    t = np.arange(0, 20e-9, 1e-12)
    assert bh.ramp(t, clock(t, 4e-9, 1e-9, edge=110e-12), 1.2, 2e-9) == pytest.approx(110e-12, rel=1e-3)
    assert bh.ramp(t, clock(t, 4e-9, 1e-9, edge=55e-12), 1.2, 2e-9) == pytest.approx(55e-12, rel=1e-3)


def test_ramp_ignores_falling_edges():
    t = np.arange(0, 20e-9, 1e-12)
    phase = np.mod(t - 1e-9, 4e-9)
    wave = 1.2 * (np.clip(phase / 100e-12, 0, 1) - np.clip((phase - 2e-9) / 20e-12, 0, 1))
    assert bh.ramp(t, wave, 1.2, 2e-9) == pytest.approx(100e-12, rel=1e-3)


def test_ramp_fails_without_an_edge():
    t = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(BenchError):
        bh.ramp(t, np.full_like(t, 0.6), 1.2, 2e-9)
