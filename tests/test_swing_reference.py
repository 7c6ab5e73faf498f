import math

import numpy as np
import pytest

from dawnquad import swing_reference as sr
from dawnquad import waveform as wf
from dawnquad.deck import BenchError

NETLIST = """* bias
.subckt bias iref ib_cp ib_vco ib_qdiv ib_div2 ib_qed ib_obuf_i ib_obuf_q
+ vsearch vb_var1 vb_var2 vb_var3 pd vdd vss
xamp_sense amp_mirror sense amp_tail vss sg13_lv_nmos w=16u l=2u ng=4
xamp_target swing_gate swing_target amp_tail vss sg13_lv_nmos w=16u l=2u ng=4
xswing_master sense swing_gate vdd vdd sg13_lv_pmos w=144u l=2u ng=18
xrreference sense vss vss rppd w=2u l=77.1u
.ends
"""


def approach(start, final, tau, t, t0):
    """An exponential step from start to final beginning at t0."""
    return np.where(t < t0, start, final + (start - final) * np.exp(-(t - t0) / tau))


# settling time

@pytest.mark.parametrize("start", [0.0, 90e-6])
def test_settling_time_known_answer_from_either_side(start):
    t = np.linspace(0, 3e-6, 30001)
    tau = 50e-9
    current = approach(start, 60e-6, tau, t, 0.2e-6)
    expected = tau * math.log(abs(start - 60e-6) / (0.01 * 60e-6))
    assert sr.settling_time(t, current, 60e-6, 0.2e-6) == pytest.approx(expected, rel=2e-3)


def test_settling_time_takes_the_last_excursion():
    t = np.linspace(0, 3e-6, 30001)
    current = approach(0.0, 60e-6, 50e-9, t, 0.2e-6)
    current[(t > 1.0e-6) & (t < 1.1e-6)] = 62e-6
    assert sr.settling_time(t, current, 60e-6, 0.2e-6) == pytest.approx(0.9e-6, abs=2e-9)


def test_settling_time_is_zero_when_already_settled():
    t = np.linspace(0, 1e-6, 101)
    assert sr.settling_time(t, np.full(t.shape, 60e-6), 60e-6, 0.2e-6) == 0.0


def test_settling_time_fails_on_a_run_that_ends_outside():
    t = np.linspace(0, 3e-6, 3001)
    current = approach(0.0, 60e-6, 2e-6, t, 0.2e-6)
    with pytest.raises(wf.MeasurementError):
        sr.settling_time(t, current, 60e-6, 0.2e-6)


def test_settling_time_fails_without_samples_after_the_start():
    t = np.linspace(0, 0.1e-6, 101)
    with pytest.raises(wf.MeasurementError):
        sr.settling_time(t, np.full(t.shape, 60e-6), 60e-6, 0.2e-6)


# phase margin

def two_poles(gain, first, second, frequency):
    ratio = gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    return np.abs(ratio), np.degrees(np.unwrap(np.angle(ratio)))


@pytest.mark.parametrize("second", [20e6, 200e6])
def test_phase_margin_known_answer(second):
    frequency = np.logspace(3, 10, 141)
    gain, phase = two_poles(200.0, 50e3, second, frequency)
    crossover, margin = sr.phase_margin(frequency, gain, phase)
    fine = np.logspace(6, 9, 300001)
    exact = fine[np.argmin(np.abs(two_poles(200.0, 50e3, second, fine)[0] - 1))]
    assert crossover == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(180 + two_poles(200.0, 50e3, second, np.array([exact]))[1][0], abs=0.3)


def test_phase_margin_tells_a_tight_loop_from_a_loose_one():
    frequency = np.logspace(3, 10, 141)
    tight = sr.phase_margin(frequency, *two_poles(200.0, 50e3, 5e6, frequency))[1]
    loose = sr.phase_margin(frequency, *two_poles(200.0, 50e3, 500e6, frequency))[1]
    assert tight < 45 < 80 < loose


def test_phase_margin_fails_without_a_crossover():
    frequency = np.logspace(3, 6, 61)
    with pytest.raises(wf.MeasurementError):
        sr.phase_margin(frequency, *two_poles(1e4, 1e9, 1e10, frequency))


def test_phase_margin_fails_below_one_at_the_start():
    frequency = np.logspace(3, 6, 61)
    with pytest.raises(wf.MeasurementError):
        sr.phase_margin(frequency, *two_poles(0.5, 1e3, 1e6, frequency))


# line figures and the worst of them

def table(finals, late=None):
    t = np.linspace(0, 3.2e-6, 3201)
    columns = {"time": t}
    for name, final in finals.items():
        tau = late if name == "obuf_q" and late else 40e-9
        columns[f"i(vline_{name})"] = approach(0.0, final, tau, t, sr.POWER_DOWN)
    return columns


def found(finals):
    return {"tap": 0.6, **{f"current_{name}": value for name, value in finals.items()}}


@pytest.mark.parametrize("high_first", [True, False])
def test_line_figures_in_both_orders(high_first):
    finals = {name: 60e-6 * share for name, share in sr.SHARES.items()}
    finals["div2"] *= 1.02 if high_first else 0.97
    finals["qed"] *= 0.97 if high_first else 1.02
    reference, figures = sr.line_figures(found(finals), 10e3, table(finals, late=100e-9))
    assert reference == pytest.approx(60e-6)
    errors = sorted(abs(line["error"]) for line in figures.values())
    assert errors[-1] == pytest.approx(3.0, abs=1e-9)
    assert errors[-2] == pytest.approx(2.0, abs=1e-9)
    assert figures["obuf_i"]["target"] == pytest.approx(70e-6)
    assert max(line["settle"] for line in figures.values()) == pytest.approx(100e-9 * math.log(100), rel=0.01)


def test_line_figures_fail_on_a_line_that_never_settles():
    finals = {name: 60e-6 for name in sr.SHARES}
    columns = table(finals)
    columns["i(vline_qed)"] = columns["i(vline_qed)"] * 0.9
    with pytest.raises(wf.MeasurementError):
        sr.line_figures(found(finals), 10e3, columns)


# netlist handling

def test_opened_breaks_only_the_sense_gate():
    text = sr.opened(NETLIST)
    assert ".subckt bias_open iref" in text
    assert "+ vsearch vb_var1 vb_var2 vb_var3 pd vdd vss inject" in text
    assert "xamp_sense amp_mirror sense_open amp_tail vss" in text
    assert "xswing_master sense swing_gate" in text
    assert text.index("lbreak sense sense_open") < text.index(".ends")


def test_opened_refuses_a_netlist_without_the_sense_device():
    with pytest.raises(BenchError):
        sr.opened(NETLIST.replace("xamp_sense", "xamp_other"))
    with pytest.raises(BenchError):
        sr.opened(NETLIST.replace("amp_mirror sense amp_tail", "amp_mirror swing_target amp_tail"))


def test_reference_resistor_is_read_from_the_block():
    assert sr.reference_resistor(NETLIST) == "w=2u l=77.1u"
    with pytest.raises(BenchError):
        sr.reference_resistor(NETLIST.replace("xrreference", "xrother"))
    with pytest.raises(BenchError):
        sr.reference_resistor("* no bias here\n")


def test_values_refuse_a_missing_or_garbled_line():
    assert sr.values("tap = 6.0e-01\nlevel = 0.6\n", ["tap", "level"]) == {"tap": 0.6, "level": 0.6}
    with pytest.raises(BenchError):
        sr.values("tap = 6.0e-01\n", ["tap", "level"])
    with pytest.raises(BenchError):
        sr.values("tap = six\n", ["tap"])
