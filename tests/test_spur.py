import math

import numpy as np
import pytest

from dawnquad import spur
from dawnquad import waveform as wf
from dawnquad.deck import BenchError

FREF = 245e6
PERIOD = 1 / FREF
KVCO = 280e6
VDD = 1.2
FIRST = 1e-9
DIP = -0.05
WIDTH = 150e-12
EDGE = 30e-12
FAILS = (wf.MeasurementError, BenchError)


def trapezoid_train(t, height=DIP, width=WIDTH, edge=EDGE, delay=FIRST):
    """Pulses of height, width at half height and linear edges, one each reference period from delay."""
    phase = np.mod(t - delay + 0.5 * PERIOD, PERIOD) - 0.5 * PERIOD
    rise = np.clip((phase + 0.5 * (width + edge)) / edge, 0, 1)
    fall = np.clip((phase - 0.5 * (width - edge)) / edge, 0, 1)
    return height * (rise - fall)


def trapezoid_harmonic(n, height=DIP, width=WIDTH, edge=EDGE):
    """Peak amplitude of harmonic n of trapezoid_train: a rectangle's sinc times the edge's."""
    return abs(2 * height * width / PERIOD * np.sinc(n * width / PERIOD) * np.sinc(n * edge / PERIOD))


def grid(cycles=12, step=1e-12):
    return np.arange(0.0, FIRST + (cycles + 0.5) * PERIOD, step)


def window(settle=4, cycles=8):
    start = FIRST + (settle - 0.5) * PERIOD
    return start, start + cycles * PERIOD


# ripple components

def test_harmonics_of_a_pulse_train():
    t = grid()
    start, stop = window()
    found = np.abs(spur.ripple_components(t, 0.6 + trapezoid_train(t), FREF, start, stop, 5))
    expected = [trapezoid_harmonic(n) for n in range(1, 6)]
    # 3.67 mV at the fundamental, 3.47 mV at the fifth
    assert expected[0] == pytest.approx(3.666e-3, rel=1e-3)
    assert found == pytest.approx(expected, rel=2e-3)


def test_harmonics_of_a_wide_pulse_fall_with_the_harmonic():
    # a pulse 40 % of the period wide: the third harmonic is well below the first
    width = 0.4 * PERIOD
    t = grid()
    start, stop = window()
    found = np.abs(spur.ripple_components(t, trapezoid_train(t, width=width), FREF, start, stop, 3))
    assert found == pytest.approx([trapezoid_harmonic(n, width=width) for n in range(1, 4)], rel=2e-3)
    assert found[2] < 0.5 * found[0]


def test_a_linear_drift_leaves_the_harmonics():
    t = grid()
    start, stop = window()
    level = 0.6 + trapezoid_train(t)
    clean = spur.ripple_components(t, level, FREF, start, stop, 4)
    drifting = spur.ripple_components(t, level + 2e-3 * FREF * t, FREF, start, stop, 4)
    assert np.abs(drifting) == pytest.approx(np.abs(clean), abs=1e-8)


def test_half_rate_tone_is_found_and_stays_out_of_the_harmonics():
    t = grid()
    start, stop = window()
    level = trapezoid_train(t) + 0.2e-3 * np.cos(math.pi * FREF * t)
    half = spur.ripple_components(t, level, FREF / 2, start, stop, 1)
    harmonics = spur.ripple_components(t, level, FREF, start, stop, 2)
    assert abs(half[0]) == pytest.approx(0.2e-3, rel=1e-3)
    assert np.abs(harmonics) == pytest.approx([trapezoid_harmonic(1), trapezoid_harmonic(2)], rel=2e-3)


def test_components_refuse_a_window_of_a_fraction_of_cycles():
    t = grid()
    start, _ = window()
    with pytest.raises(wf.MeasurementError):
        spur.ripple_components(t, trapezoid_train(t), FREF, start, start + 7.5 * PERIOD, 3)


def test_components_refuse_a_single_cycle():
    t = grid()
    start, _ = window()
    with pytest.raises(wf.MeasurementError):
        spur.ripple_components(t, trapezoid_train(t), FREF, start, start + PERIOD, 3)


def test_components_refuse_a_window_past_the_record():
    t = grid(cycles=8)
    start, stop = window()
    with pytest.raises(wf.MeasurementError):
        spur.ripple_components(t, trapezoid_train(t), FREF, start, stop, 3)


def test_components_refuse_a_value_that_is_not_finite():
    t = grid()
    start, stop = window()
    level = trapezoid_train(t)
    level[len(t) // 2] = np.nan
    with pytest.raises(wf.MeasurementError):
        spur.ripple_components(t, level, FREF, start, stop, 3)


def test_components_refuse_time_that_falls():
    t = grid()
    start, stop = window()
    t[100], t[101] = t[101], t[100]
    with pytest.raises(wf.MeasurementError):
        spur.ripple_components(t, trapezoid_train(t), FREF, start, stop, 3)


def test_components_refuse_a_record_too_coarse_for_the_harmonics():
    t = grid(step=60e-12)
    start, stop = window()
    with pytest.raises(wf.MeasurementError):
        spur.ripple_components(t, trapezoid_train(t), FREF, start, stop, 10)


# sidebands

def test_sideband_of_a_known_tone():
    # 200 MHz/V times 1 mV over twice 100 MHz is a modulation index of 2e-3
    assert spur.sideband_dbc(1e-3, 200e6, 100e6) == pytest.approx(-60.0, abs=1e-9)


def test_harmonic_sidebands_divide_by_the_harmonic_frequency():
    spurs = spur.harmonic_spurs([1e-3, 1e-3, 0.5e-3], 200e6, 100e6)
    assert spurs == pytest.approx([-60.0, -60.0 - 20 * math.log10(2), -60.0 - 20 * math.log10(6)], abs=1e-9)


def test_pulse_train_spur_end_to_end():
    t = grid()
    start, stop = window()
    found = spur.ripple_components(t, 0.6 + trapezoid_train(t), FREF, start, stop, 1)
    expected = 20 * math.log10(KVCO * trapezoid_harmonic(1) / (2 * FREF))
    assert spur.harmonic_spurs(np.abs(found), KVCO, FREF)[0] == pytest.approx(expected, abs=0.02)
    assert expected == pytest.approx(-53.576, abs=0.001)


@pytest.mark.parametrize("amplitude, kvco, frequency",
                         [(0.0, 200e6, 100e6), (-1e-3, 200e6, 100e6), (1e-3, -200e6, 100e6),
                          (1e-3, 200e6, 0.0), (math.nan, 200e6, 100e6), (1e-3, math.inf, 100e6)])
def test_sideband_refuses_bad_input(amplitude, kvco, frequency):
    with pytest.raises(wf.MeasurementError):
        spur.sideband_dbc(amplitude, kvco, frequency)


def test_harmonic_sidebands_refuse_no_harmonics():
    with pytest.raises(wf.MeasurementError):
        spur.harmonic_spurs([], 200e6, 100e6)


# largest spur

@pytest.mark.parametrize("spurs, expected", [([-60.0, -70.0, -75.0], (1, -60.0)),
                                              ([-70.0, -60.0, -75.0], (2, -60.0)),
                                              ([-75.0, -70.0, -60.0], (3, -60.0))])
def test_largest_spur_in_any_order(spurs, expected):
    assert spur.largest_spur(spurs) == expected


def test_largest_spur_from_unequal_harmonics_both_ways():
    t = grid()
    start, stop = window()
    first = 1e-3 * np.cos(2 * math.pi * FREF * t) + 0.3e-3 * np.cos(4 * math.pi * FREF * t)
    second = 0.3e-3 * np.cos(2 * math.pi * FREF * t) + 1e-3 * np.cos(4 * math.pi * FREF * t)
    # at the second harmonic the same amplitude gives a spur 6 dB lower
    for level, harmonic, amplitude in [(first, 1, 1e-3), (second, 2, 1e-3)]:
        tones = np.abs(spur.ripple_components(t, level, FREF, start, stop, 2))
        found, dbc = spur.largest_spur(spur.harmonic_spurs(tones, KVCO, FREF))
        assert found == harmonic
        assert dbc == pytest.approx(20 * math.log10(KVCO * amplitude / (2 * harmonic * FREF)), abs=0.01)


@pytest.mark.parametrize("spurs", [[], [-60.0, math.nan]])
def test_largest_spur_refuses_bad_input(spurs):
    with pytest.raises(wf.MeasurementError):
        spur.largest_spur(spurs)


# lock run tables

def clock(t, rises_at):
    """0 to VDD clock, half a period high, 20 ps edges, rising at rises_at and every period from there."""
    phase = np.mod(t - rises_at, PERIOD)
    return VDD * (np.clip(phase / 20e-12, 0, 1) - np.clip((phase - 0.5 * PERIOD) / 20e-12, 0, 1))


def write_lock_table(path, t, error=-10e-12, charge=0.5e-15):
    """A lock run's table: fb error after the reference, a net charge a cycle, a dip at every edge."""
    reference = clock(t, FIRST)
    feedback = clock(t, FIRST + error)
    current = trapezoid_train(t, height=charge / 50e-12, width=50e-12, edge=20e-12, delay=FIRST + 60e-12)
    vctrl = 0.6 + trapezoid_train(t)
    tune = 0.6 + trapezoid_train(t, height=0.8 * DIP, width=300e-12, edge=100e-12)
    columns = ["time", "v(ref_buf)", "v(fb)", "i(vmeter)", "v(vctrl)", "v(xvco.tune)"]
    np.savetxt(path, np.column_stack([t, reference, feedback, current, vctrl, tune]),
               header=" ".join(columns), comments="", fmt="%.15e")


def test_lock_table_gives_its_figures(tmp_path):
    path = tmp_path / "spur0.txt"
    write_lock_table(path, grid())
    ripple = spur.lock_ripple(path, VDD, FREF, "tune")
    assert ripple.error == pytest.approx(-10e-12, abs=0.05e-12)
    assert ripple.charge == pytest.approx(0.5e-15, rel=2e-3)
    assert abs(ripple.control) == pytest.approx(trapezoid_harmonic(1), rel=2e-3)
    expected = [trapezoid_harmonic(n, height=0.8 * DIP, width=300e-12, edge=100e-12) for n in range(1, 4)]
    assert np.abs(ripple.varactor[:3]) == pytest.approx(expected, rel=2e-3)
    assert ripple.control_span == pytest.approx(-DIP, rel=1e-3)
    assert abs(ripple.half_rate) < 1e-7


def test_lock_table_on_vctrl_when_the_channels_sit_there(tmp_path):
    path = tmp_path / "spur0.txt"
    write_lock_table(path, grid())
    text = path.read_text().splitlines()
    text[0] = text[0].replace(" v(xvco.tune)", "")
    path.write_text("\n".join([text[0]] + [" ".join(line.split()[:5]) for line in text[1:]]) + "\n")
    ripple = spur.lock_ripple(path, VDD, FREF, None)
    assert abs(ripple.varactor[0]) == pytest.approx(trapezoid_harmonic(1), rel=2e-3)


def test_lock_table_refuses_a_truncated_run(tmp_path):
    path = tmp_path / "spur0.txt"
    write_lock_table(path, grid(cycles=9))
    with pytest.raises(FAILS):
        spur.lock_ripple(path, VDD, FREF, "tune")


def test_lock_table_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "spur0.txt"
    write_lock_table(path, grid())
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(FAILS):
        spur.lock_ripple(path, VDD, FREF, "tune")


def test_lock_table_refuses_a_missing_column(tmp_path):
    path = tmp_path / "spur0.txt"
    write_lock_table(path, grid())
    with pytest.raises(FAILS):
        spur.lock_ripple(path, VDD, FREF, "channels")


def test_lock_table_refuses_a_missing_file(tmp_path):
    with pytest.raises((OSError, *FAILS)):
        spur.lock_ripple(tmp_path / "spur0.txt", VDD, FREF, "tune")


# static offset search

class Pump:
    """Net charge a cycle rising 0.25 fC a ps through zero at offset, and a source skew."""

    def __init__(self, offset, skew=-57e-12, gain=0.25e-15 / 1e-12):
        self.offset, self.skew, self.gain = offset, skew, gain
        self.runs = 0

    def __call__(self, corner, band, vctrl, shifts, name):
        self.runs += 1
        errors = [shift + self.skew for shift in shifts]
        return [(error, self.gain * (error - self.offset)) for error in errors]


@pytest.mark.parametrize("offset", [-9.6e-12, 4e-12, -38e-12, 27e-12])
def test_static_offset_found_inside_and_beyond_the_first_errors(monkeypatch, offset):
    pump = Pump(offset)
    monkeypatch.setattr(spur, "search_run", pump)
    found, zero, skew = spur.static_offset(None, 6, 0.5)
    assert found == pytest.approx(offset, abs=1e-15)
    assert zero == pytest.approx(-0.25e-15 * offset / 1e-12, rel=1e-9)
    assert skew == pytest.approx(-57e-12)


def test_static_offset_refuses_a_charge_that_never_crosses(monkeypatch):
    monkeypatch.setattr(spur, "search_run", Pump(-200e-12))
    with pytest.raises(BenchError):
        spur.static_offset(None, 6, 0.5)


def test_static_offset_refuses_a_charge_that_falls_with_error(monkeypatch):
    monkeypatch.setattr(spur, "search_run", Pump(-5e-12, gain=-0.25e-15 / 1e-12))
    with pytest.raises(BenchError):
        spur.static_offset(None, 6, 0.5)
