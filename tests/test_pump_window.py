import numpy as np
import pytest

from dawnquad import band_temperature, dead_zone
from dawnquad import waveform as wf

PERIOD = 4.08e-9
PUMP = 200e-6


def pump_current(up_width, dn_width, cycles=6, step=0.5e-12, delay=0.3e-9):
    """Pump pulses after each reference edge: up for up_width, down for dn_width."""
    t = np.arange(0.0, (cycles + 0.5) * PERIOD, step)
    phase = np.mod(t - delay, PERIOD)
    current = PUMP * ((phase < up_width).astype(float) - (phase < dn_width).astype(float))
    edges = delay + PERIOD * np.arange(cycles + 1)
    return t, current, edges


# integral

def test_integral_of_a_ramp_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    assert wf.integral(t, 2 * t, 0.5, 2.5) == pytest.approx(6.0, abs=1e-12)


def test_integral_refuses_a_window_past_the_record():
    t = np.arange(4.0)
    with pytest.raises(wf.MeasurementError):
        wf.integral(t, t, 1.0, 3.5)


def test_integral_refuses_an_empty_window():
    t = np.arange(4.0)
    with pytest.raises(wf.MeasurementError):
        wf.integral(t, t, 2.0, 2.0)


# charge a cycle

def test_charge_per_cycle_of_a_late_feedback():
    # up 165 ps + 20 ps, down 165 ps: 200 uA for 20 ps is 4 fC of up charge
    t, current, edges = pump_current(185e-12, 165e-12)
    assert wf.charge_per_cycle(t, current, edges, 2, 3) == pytest.approx(4e-15, rel=1e-3)


def test_charge_per_cycle_of_an_early_feedback_is_negative():
    t, current, edges = pump_current(165e-12, 175e-12)
    assert wf.charge_per_cycle(t, current, edges, 2, 3) == pytest.approx(-2e-15, rel=1e-3)


def test_charge_per_cycle_needs_enough_edges():
    t, current, edges = pump_current(185e-12, 165e-12)
    with pytest.raises(wf.MeasurementError):
        wf.charge_per_cycle(t, current, edges, 4, 3)


def test_charge_per_cycle_refuses_the_first_edge():
    t, current, edges = pump_current(185e-12, 165e-12)
    with pytest.raises(wf.MeasurementError):
        wf.charge_per_cycle(t, current, edges, 0, 3)


# smallest incremental gain

ERRORS = np.array([-20, -10, -5, -2, 0, 2, 5, 10, 20]) * 1e-12


def test_gain_share_of_a_linear_pump_is_one():
    assert wf.smallest_gain_share(ERRORS, PUMP * ERRORS, PUMP) == pytest.approx(1.0, rel=1e-9)


def test_gain_share_sees_a_dead_zone():
    # no charge between -2 and +2 ps
    charges = PUMP * np.sign(ERRORS) * np.maximum(np.abs(ERRORS) - 2e-12, 0)
    assert wf.smallest_gain_share(ERRORS, charges, PUMP) == pytest.approx(0.0, abs=1e-9)


def test_gain_share_takes_the_worst_step_at_either_end():
    low = PUMP * ERRORS
    low[0] = PUMP * -15e-12
    high = PUMP * ERRORS
    high[-1] = PUMP * 15e-12
    assert wf.smallest_gain_share(ERRORS, low, PUMP) == pytest.approx(0.5, rel=1e-9)
    assert wf.smallest_gain_share(ERRORS, high, PUMP) == pytest.approx(0.5, rel=1e-9)


def test_gain_share_does_not_depend_on_the_order_of_points():
    charges = PUMP * ERRORS
    charges[2] = PUMP * -4e-12
    forward = wf.smallest_gain_share(ERRORS, charges, PUMP)
    backward = wf.smallest_gain_share(ERRORS[::-1], charges[::-1], PUMP)
    assert forward == pytest.approx(backward, rel=1e-12)
    assert forward == pytest.approx(2 / 3, rel=1e-9)


def test_gain_share_of_a_reversed_pump_is_negative():
    assert wf.smallest_gain_share(ERRORS, -PUMP * ERRORS, PUMP) == pytest.approx(-1.0, rel=1e-9)


def test_gain_share_refuses_two_points_at_one_error():
    with pytest.raises(wf.MeasurementError):
        wf.smallest_gain_share([0.0, 0.0, 1e-12], [0.0, 1e-16, 2e-16], PUMP)


def test_gain_share_refuses_no_current():
    with pytest.raises(wf.MeasurementError):
        wf.smallest_gain_share(ERRORS, PUMP * ERRORS, 0.0)


def test_gain_share_refuses_a_missing_charge():
    with pytest.raises(wf.MeasurementError):
        wf.smallest_gain_share(ERRORS, (PUMP * ERRORS)[:-1], PUMP)
    charges = PUMP * ERRORS
    charges[3] = np.nan
    with pytest.raises(wf.MeasurementError):
        wf.smallest_gain_share(ERRORS, charges, PUMP)


# zero crossing

def test_zero_crossing_of_an_offset_line():
    # 3 fC of up charge at zero error is nulled with the feedback 15 ps early
    charges = PUMP * ERRORS + 3e-15
    assert wf.zero_crossing(ERRORS, charges) == pytest.approx(-15e-12, rel=1e-9)
    assert wf.zero_crossing(ERRORS, -PUMP * ERRORS + 3e-15) == pytest.approx(15e-12, rel=1e-9)


def test_zero_crossing_takes_the_one_nearest_zero():
    x = np.array([-3.0, -1.0, 1.0, 3.0, 5.0])
    assert wf.zero_crossing(x, [1.0, -1.0, -1.0, 1.0, -1.0]) == pytest.approx(-2.0)
    assert wf.zero_crossing(x[::-1], [-1.0, 1.0, -1.0, -1.0, 1.0]) == pytest.approx(-2.0)


def test_zero_crossing_fails_without_a_sign_change():
    with pytest.raises(wf.MeasurementError):
        wf.zero_crossing(ERRORS, PUMP * np.abs(ERRORS) + 1e-15)


# level for a value

VOLTS = np.linspace(0.29, 0.47, 7)


def tuning(v):
    return 7.6e9 + 0.22e9 * (v - 0.3) - 0.3e9 * (v - 0.3) ** 2 + 0.2e9 * (v - 0.3) ** 3


def test_level_for_a_rising_curve():
    assert wf.level_for(VOLTS, tuning(VOLTS), tuning(0.3527)) == pytest.approx(0.3527, abs=1e-9)


def test_level_for_a_falling_curve():
    assert wf.level_for(VOLTS, -tuning(VOLTS), -tuning(0.41)) == pytest.approx(0.41, abs=1e-9)


def test_level_for_refuses_a_value_past_the_samples():
    with pytest.raises(wf.MeasurementError):
        wf.level_for(VOLTS, tuning(VOLTS), tuning(0.5))


def test_level_for_refuses_a_curve_that_turns():
    with pytest.raises(wf.MeasurementError):
        wf.level_for(VOLTS, (VOLTS - 0.38) ** 2, 0.001)


def test_level_for_refuses_too_few_points():
    with pytest.raises(wf.MeasurementError):
        wf.level_for(VOLTS[:3], tuning(VOLTS[:3]), tuning(0.3))


# bench entry points

@pytest.mark.parametrize("bench", [dead_zone, band_temperature])
def test_bench_fails_without_its_corner(bench, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_FREF_MHZ"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
