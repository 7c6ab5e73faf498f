import math

import numpy as np
import pytest

from dawnquad import budget, linear, noise
from dawnquad.deck import BenchError

LOW, HIGH = budget.BAND
CROSSOVER = 3e6
RATIO = 32


def first_order(crossover=CROSSOVER):
    """A loop whose T is crossover / (j f) across the band: R alone, C1 huge and C2 tiny."""
    icp, r = 200e-6, 10e3
    kvco = 2 * math.pi * RATIO * crossover / (icp * r)
    return linear.Loop(icp=icp, r=r, c1=1.0, c2=1e-30, kvco=kvco, ratio=RATIO)


def offsets(points=31, low=LOW, high=HIGH):
    return np.logspace(math.log10(low), math.log10(high), points)


def arctan_band(crossover):
    return math.atan(HIGH / crossover) - math.atan(LOW / crossover)


# loop shaping against closed forms

def test_white_reference_side_source_through_a_first_order_loop():
    # integral of S0 / (1 + (f/fc)^2) is S0 fc (atan(f2/fc) - atan(f1/fc))
    density = 4e-34
    frequency = offsets()
    shaped = density * budget.reference_transfer(first_order(), frequency)
    expected = math.sqrt(density * CROSSOVER * arctan_band(CROSSOVER))
    assert budget.rms_jitter(frequency, shaped) == pytest.approx(expected, rel=2e-3)


def test_oscillator_one_over_f_squared_through_the_complement():
    # A / f^2 . f^2 / (f^2 + fc^2) integrates to (A / fc) (atan(f2/fc) - atan(f1/fc))
    carrier = 7.84e9
    level = 1e-12 * (1e6) ** 2
    frequency = offsets()
    phase = level / frequency ** 2 * budget.oscillator_transfer(first_order(), frequency)
    expected = math.sqrt(level / CROSSOVER * arctan_band(CROSSOVER)) / (2 * math.pi * carrier)
    found = budget.rms_jitter(frequency, budget.phase_to_time(phase, carrier))
    assert found == pytest.approx(expected, rel=2e-3)


def test_control_voltage_reaches_the_phase_through_kvco_over_f():
    loop = first_order()
    frequency = np.array([1e5, 1e6])
    open_path = budget.control_transfer(loop, frequency) / budget.oscillator_transfer(loop, frequency)
    assert open_path == pytest.approx((loop.kvco / frequency) ** 2, rel=1e-9)


def test_varactor_pole_only_on_the_vctrl_path():
    loop = linear.Loop(icp=200e-6, r=11e3, c1=24e-12, c2=0.6e-12, kvco=250e6, ratio=RATIO, pole=100e6)
    at_pole = np.array([100e6])
    ratio = budget.control_transfer(loop, at_pole) / budget.control_transfer(loop, at_pole, varactor=False)
    assert ratio[0] == pytest.approx(0.5, rel=1e-9)


def test_closed_loop_parts_add_up():
    loop = linear.Loop(icp=200e-6, r=11e3, c1=24e-12, c2=0.6e-12, kvco=250e6, ratio=RATIO, delay=3e-9)
    frequency = offsets()
    gain = linear.open_loop(loop, frequency)
    assert np.sqrt(budget.reference_transfer(loop, frequency)) == pytest.approx(np.abs(gain / (1 + gain)))
    low = budget.reference_transfer(loop, np.array([1e4]))[0]
    assert low == pytest.approx(1, abs=1e-3)


# sampled sources

def test_white_current_through_a_window_keeps_the_duty():
    known = np.logspace(3, 11, 81)
    duty = 0.02
    found = budget.folded(offsets(), known, np.full(known.shape, 1e-22), 250e6, duty)
    assert found == pytest.approx(np.full(found.shape, duty * 1e-22), rel=1e-9)


def test_harmonics_past_the_sweep_take_its_top_level():
    # The sweep ends at 20 GHz, 79 harmonics of 250 MHz, and its last point
    # alone is four times higher. The window's power past it takes that level.
    known = np.append(np.logspace(3, math.log10(1.99e10), 80), 2e10)
    density = np.append(np.full(80, 1e-22), 4e-22)
    duty = 0.02
    found = budget.folded(np.array([1e6]), known, density, 250e6, duty)
    weights = budget.window_weights(duty, 79)
    reached = weights[0] + 2 * np.sum(weights[1:])
    assert 0.05 < 1 - reached / duty < 0.5
    expected = 1e-22 * reached + 4e-22 * (duty - reached)
    assert found[0] == pytest.approx(expected, rel=2e-3)


def test_slow_current_through_a_window_keeps_the_duty_squared():
    known = np.logspace(3, 11, 81)
    slow = np.where(known < 2e6, 1e-20, 0.0)
    duty = 0.1
    found = budget.folded(np.array([1e5, 1e6]), known, slow, 250e6, duty)
    assert found == pytest.approx([duty ** 2 * 1e-20] * 2, rel=1e-6)


def test_edge_time_error_per_edge_matches_the_charge():
    # white S over a window w leaves a charge of variance S w / 2, and t = q / I
    rate, window, current, density = 250e6, 40e-12, 500e-6, 1e-22
    known = np.logspace(3, 11.5, 86)
    frequency = np.logspace(3, math.log10(rate / 2), 200)
    timing = budget.edge_timing(frequency, known, np.full(known.shape, density), rate, window, current)
    per_edge = budget.integrate(frequency, timing, band=(frequency[0], frequency[-1]))
    assert per_edge == pytest.approx(density * window / 2 / current ** 2, rel=0.02)


def test_pump_timing_is_the_detector_phase_over_the_reference():
    # S_phi = (2 pi / Icp)^2 d S at the detector, and t = phi / (2 pi fref)
    rate, on_time, icp, density = 240e6, 80e-12, 200e-6, 1e-22
    known = np.logspace(3, 11, 81)
    frequency = np.array([1e6])
    phase = (2 * math.pi / icp) ** 2 * on_time * rate * density
    found = budget.pump_timing(frequency, known, np.full(known.shape, density), rate, on_time, icp)
    assert found[0] == pytest.approx(phase / (2 * math.pi * rate) ** 2, rel=0.02)


def test_window_wider_than_the_period_fails():
    known = np.logspace(3, 11, 81)
    with pytest.raises(budget.BudgetError):
        budget.edge_timing(offsets(), known, np.ones(known.shape), 250e6, 5e-9, 1e-3)


def test_spectrum_that_stops_far_short_of_the_harmonics_fails():
    known = np.logspace(3, 9, 61)
    with pytest.raises(budget.BudgetError):
        budget.folded(offsets(), known, np.ones(known.shape), 250e6, 0.02)


# integration

def test_flat_density_integrates_to_its_width():
    frequency = offsets()
    assert budget.integrate(frequency, np.full(frequency.shape, 2.0)) == pytest.approx(2 * (HIGH - LOW), rel=1e-4)


def test_interpolation_is_straight_in_log_log():
    frequency = np.array([1e5, 1e7])
    density = np.array([1.0, 1e-4])
    assert budget.interpolate([1e6], frequency, density) == pytest.approx([1e-2])


def test_phase_noise_in_dbc_is_half_the_phase_density():
    carrier = 8e9
    time = budget.phase_to_time(np.array([2e-12]), carrier)
    assert budget.phase_noise_dbc(time, carrier)[0] == pytest.approx(-120.0, abs=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([1e5, 1e6], [1.0]),
    ([1e5], [1.0]),
    ([1e5, 1e6, 1e7], [1.0, float("nan"), 1.0]),
    ([1e5, 1e6, 1e7], [1.0, float("inf"), 1.0]),
    ([1e6, 1e5, 1e7], [1.0, 1.0, 1.0]),
    ([1e5, 1e6, 1e7], [1.0, -1.0, 1.0]),
    ([[1e5, 1e6]], [[1.0, 1.0]]),
])
def test_garbled_spectrum_fails(frequency, density):
    with pytest.raises(budget.BudgetError):
        budget.integrate(frequency, density)


@pytest.mark.parametrize("band", [(1e8, 1e5), (1e6, 1e6), (0.0, 1e6), (1e5, float("inf"))])
def test_empty_band_fails(band):
    with pytest.raises(budget.BudgetError):
        budget.integrate(offsets(), np.ones(31), band=band)


def test_band_outside_the_spectrum_fails():
    with pytest.raises(budget.BudgetError):
        budget.integrate(offsets(points=11, low=1e6), np.ones(11))


# shares

@pytest.mark.parametrize("order", [["vco", "pump", "filter"], ["filter", "pump", "vco"]])
def test_dominant_source_leads_the_shares_in_either_order(order):
    values = {"vco": 400e-15, "pump": 300e-15, "filter": 120e-15}
    jitters = {name: values[name] for name in order}
    total, parts = budget.shares(jitters)
    assert total == pytest.approx(math.sqrt(400 ** 2 + 300 ** 2 + 120 ** 2) * 1e-15)
    assert budget.dominant(jitters) == "vco"
    assert max(parts, key=parts.get) == "vco"
    assert sum(parts.values()) == pytest.approx(1.0)
    assert parts["vco"] == pytest.approx(400 ** 2 / (400 ** 2 + 300 ** 2 + 120 ** 2))


@pytest.mark.parametrize("jitters", [{}, {"vco": float("nan")}, {"vco": -1e-15}, {"vco": 0.0, "pump": 0.0},
                                     {"vco": None}, {"vco": float("inf")}])
def test_bad_sources_fail(jitters):
    with pytest.raises(budget.BudgetError):
        budget.shares(jitters)


# pump on-times

def pump_pulses(down_width, up_width, period=1 / 240e6, cycles=6, icp=200e-6, leak=0.0):
    """Down then up rectangles of icp after each period's start, sampled every 1 ps."""
    time = np.arange(0, cycles * period, 1e-12)
    phase = np.mod(time, period)
    current = np.full(time.shape, leak)
    current[(phase >= 100e-12) & (phase < 100e-12 + down_width)] = -icp
    start_up = 100e-12 + down_width
    current[(phase >= start_up) & (phase < start_up + up_width)] = icp
    return time, current, period


@pytest.mark.parametrize("down_width, up_width", [(150e-12, 90e-12), (90e-12, 150e-12)])
def test_on_times_of_known_pulses_keep_their_order(down_width, up_width):
    time, current, period = pump_pulses(down_width, up_width)
    up, down = budget.pump_on_times(time, current, period / 2, period, 4, 200e-6, 200e-6)
    assert up == pytest.approx(up_width, abs=2e-12)
    assert down == pytest.approx(down_width, abs=2e-12)


def test_on_times_scale_with_the_pump_current():
    time, current, period = pump_pulses(150e-12, 150e-12)
    up, down = budget.pump_on_times(time, current, period / 2, period, 4, 400e-6, 100e-6)
    assert up == pytest.approx(75e-12, abs=1e-12)
    assert down == pytest.approx(300e-12, abs=4e-12)


def test_on_times_refuse_a_short_waveform():
    time, current, period = pump_pulses(150e-12, 150e-12, cycles=3)
    with pytest.raises(budget.BudgetError):
        budget.pump_on_times(time, current, period / 2, period, 4, 200e-6, 200e-6)


def test_on_times_refuse_a_pump_that_never_sinks():
    time, current, period = pump_pulses(150e-12, 150e-12)
    with pytest.raises(budget.BudgetError):
        budget.pump_on_times(time, np.clip(current, 0, None), period / 2, period, 4, 200e-6, 200e-6)


def test_on_times_refuse_garbled_samples():
    time, current, period = pump_pulses(150e-12, 150e-12)
    current[100] = float("nan")
    with pytest.raises(budget.BudgetError):
        budget.pump_on_times(time, current, period / 2, period, 4, 200e-6, 200e-6)
    with pytest.raises(budget.BudgetError):
        budget.pump_on_times(time[:-1], current, period / 2, period, 4, 200e-6, 200e-6)


# worst output path

@pytest.mark.parametrize("order", [["i", "q"], ["q", "i"]])
def test_worst_path_in_either_order(order):
    variances = {"i": [1.0, 2.0, 0.5], "q": [1.0, 2.0, 1.5]}
    name, total = budget.worst_path({path: variances[path] for path in order})
    assert (name, total) == ("q", 4.5)


@pytest.mark.parametrize("paths", [{}, {"i": []}, {"i": [1.0, float("nan")]}, {"i": [-1.0]}])
def test_worst_path_refuses_bad_input(paths):
    with pytest.raises(budget.BudgetError):
        budget.worst_path(paths)


# worse case of a stage

@pytest.mark.parametrize("order", [[1.0, 3.0], [3.0, 1.0]])
def test_the_worse_case_of_a_stage_in_either_order(order):
    frequency = budget.grid()
    cases = {"stage": [np.full(frequency.shape, level * 1e-30) for level in order]}
    chosen = noise.worst_cases(cases, 1.0)
    assert chosen["stage"][0] == pytest.approx(3e-30)


# stage values from the deck

def test_stage_values_are_read_by_name_and_case():
    text = "idc_0 = -5.489134979e-04\ng_0 = 2.08e-04\nidc_1 = 1.2e-04\n"
    assert noise.logged(text, "idc", 0) == pytest.approx(-5.489134979e-04)
    assert noise.logged(text, "idc", 1) == pytest.approx(1.2e-04)


@pytest.mark.parametrize("text", ["g_0 = 2.08e-04\n", "idc_0 = 1e-4\nidc_0 = 2e-4\n", "idc_0 = -8.0395Note:\n",
                                  "idc_0 = nan\n", ""])
def test_missing_or_garbled_stage_values_fail(text):
    with pytest.raises(BenchError):
        noise.logged(text, "idc", 0)


# stage deck

class Bench:
    vdd = 1.2


def test_stage_deck_closes_each_case_and_opens_it_again():
    stages = [noise.inverter("ref_in", "ref_buf", "ref_buf", "xref_in.nref"),
              noise.Stage("qdiv_i", "obuf_i", ("i_p", "i_n", 0.0), ((("div_i_p", "div_i_n", 0.4),),), "cml")]
    body, count = noise.stage_deck(Bench(), 3, "", stages, "edges")
    assert count == 3
    lines = body.splitlines()
    assert "vf0 fp0 0 dc 0 ac 0" in lines and "rf1 xref_in.nref fp1 1e+12 noisy=0" in lines
    assert "vf2 fp2 i_n dc 0 ac 0" in lines and "hs2 s2 0 vf2 1" in lines
    closes = [line for line in lines if line.startswith("alter rf") and line.endswith("= 0.001")]
    opens = [line for line in lines if line.startswith("alter rf") and line.endswith("= 1e+12")]
    assert len(closes) == 6 and len(opens) == 6
    assert lines.count("alter vf0 dc = 0.6") == 2
    assert "alter vf1 dc = 1.2" in lines and "alter vf1 dc = 0" in lines and "alter vf3 dc = 0.4" in lines
    assert lines.count("noise v(s2) vf2 " + noise.STAGE_SWEEP) == 1
    assert "let v_2 = v(i_p) - v(i_n)" in lines
    assert lines.count("ac lin 3 1e6 1e9") == 3 and lines.count("op") == 4
    assert lines.index(".option noopiter") < lines.index(".control")
    assert "let g_2 = real(admittance[0])" in lines and "let b_2 = imag(admittance[2])" in lines
    assert lines.index("wrdata edges.txt onoise_spectrum") == lines.index("wrdata edges_0.txt onoise_spectrum") + 1


# supply tone

def test_supply_tone_far_above_the_loop_is_the_free_running_phase():
    loop = linear.Loop(icp=200e-6, r=11e3, c1=24e-12, c2=0.6e-12, kvco=280e6, ratio=32)
    carrier = 7.84e9
    # 200 MHz/V and 1 V at 1 GHz: 0.2 rad, and the loop gain there is small
    peak = budget.supply_tone_jitter(loop, -200e6, carrier, 1e9)
    assert peak == pytest.approx(0.2 / (2 * math.pi * carrier), rel=1e-3)


def test_supply_tone_is_held_off_inside_the_loop():
    loop = linear.Loop(icp=200e-6, r=11e3, c1=24e-12, c2=0.6e-12, kvco=280e6, ratio=32)
    inside, outside = budget.supply_tone_jitter(loop, 200e6, 7.84e9, [1e4, 1e8])
    free = 200e6 / 1e4 / (2 * math.pi * 7.84e9)
    assert inside < 0.01 * free and outside > 0


def test_supply_tone_needs_a_positive_frequency():
    loop = linear.Loop(icp=200e-6, r=11e3, c1=24e-12, c2=0.6e-12, kvco=280e6, ratio=32)
    with pytest.raises(budget.BudgetError):
        budget.supply_tone_jitter(loop, 200e6, 7.84e9, [1e6, 0.0])
    with pytest.raises(budget.BudgetError):
        budget.supply_tone_jitter(loop, math.nan, 7.84e9, 1e6)
