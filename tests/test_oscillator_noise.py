import math
from pathlib import Path

import numpy as np
import pytest

from dawnquad import oscillator_noise as on
from dawnquad import waveform as wf
from dawnquad.deck import BenchError

POINTS = 16
PHASES = np.arange(POINTS) / POINTS
PEAK = 2.4e12
WHITE = 1e-22
OFFSETS = np.array([1e6, 1e7])
PERIOD = 127.5e-12


def no_excess():
    return np.zeros((POINTS, len(OFFSETS)))


# white noise through the ISF

def test_sinusoidal_isf_with_constant_noise():
    # <Gamma^2> = PEAK^2/2 over whole cycles
    isf = PEAK * np.sin(2 * math.pi * PHASES)
    found = on.phase_noise_density(isf, np.full(POINTS, WHITE), no_excess(), OFFSETS)
    expected = PEAK ** 2 / 2 * WHITE / (2 * math.pi * OFFSETS) ** 2
    assert found == pytest.approx(expected, rel=1e-12)


def test_noise_where_the_isf_is_zero():
    isf = PEAK * np.sin(2 * math.pi * PHASES)
    white = np.zeros(POINTS)
    white[0] = WHITE * POINTS
    excess = no_excess()
    excess[0] = WHITE * POINTS
    assert np.all(on.phase_noise_density(isf, white, excess, OFFSETS) < 1e-20)


def test_noise_where_the_isf_peaks():
    # all of the cycle's noise at a quarter cycle, where Gamma = PEAK
    isf = PEAK * np.sin(2 * math.pi * PHASES)
    white = np.zeros(POINTS)
    white[POINTS // 4] = WHITE * POINTS
    found = on.phase_noise_density(isf, white, no_excess(), OFFSETS)
    assert found == pytest.approx(PEAK ** 2 * WHITE / (2 * math.pi * OFFSETS) ** 2, rel=1e-12)


# slow noise through the ISF's mean

def test_slow_noise_through_the_mean():
    mean = 0.1 * PEAK
    isf = mean + PEAK * np.sin(2 * math.pi * PHASES)
    excess = np.full((POINTS, len(OFFSETS)), WHITE)
    found = on.phase_noise_density(isf, np.zeros(POINTS), excess, OFFSETS)
    assert found == pytest.approx(mean ** 2 * WHITE / (2 * math.pi * OFFSETS) ** 2, rel=1e-9)


def test_slow_noise_with_a_sign_that_follows_the_isf():
    # sign(h) = sign(Gamma): the mean of |sin| over 16 points is 2 cot(pi/16)/16
    isf = PEAK * np.sin(2 * math.pi * PHASES)
    signs = np.sign(isf)
    excess = np.full((POINTS, len(OFFSETS)), WHITE)
    found = on.phase_noise_density(isf, np.zeros(POINTS), excess, OFFSETS, signs)
    mean = PEAK * 2 / math.tan(math.pi / POINTS) / POINTS
    assert found == pytest.approx(mean ** 2 * WHITE / (2 * math.pi * OFFSETS) ** 2, rel=1e-9)
    assert np.all(on.phase_noise_density(isf, np.zeros(POINTS), excess, OFFSETS) < 1e-20)


# refused inputs

def test_isf_and_noise_of_different_lengths():
    with pytest.raises(wf.MeasurementError):
        on.phase_noise_density(np.ones(POINTS), np.ones(POINTS - 1), no_excess(), OFFSETS)


def test_excess_of_the_wrong_shape():
    with pytest.raises(wf.MeasurementError):
        on.phase_noise_density(np.ones(POINTS), np.ones(POINTS), no_excess().T, OFFSETS)


def test_isf_as_a_table():
    with pytest.raises(wf.MeasurementError):
        on.phase_noise_density(np.ones((4, 4)), np.ones(POINTS), no_excess(), OFFSETS)


@pytest.mark.parametrize("where", ["isf", "white", "excess"])
def test_values_that_are_not_finite(where):
    values = {"isf": np.ones(POINTS), "white": np.ones(POINTS), "excess": no_excess()}
    values[where].flat[3] = math.nan
    with pytest.raises(wf.MeasurementError):
        on.phase_noise_density(values["isf"], values["white"], values["excess"], OFFSETS)


def test_negative_noise():
    white = np.full(POINTS, WHITE)
    white[2] = -WHITE
    with pytest.raises(wf.MeasurementError):
        on.phase_noise_density(np.ones(POINTS), white, no_excess(), OFFSETS)


@pytest.mark.parametrize("offsets", [np.array([0.0, 1e6]), np.array([-1e6, 1e7]), np.array([])])
def test_offsets_that_are_not_positive(offsets):
    with pytest.raises(wf.MeasurementError):
        on.phase_noise_density(np.ones(POINTS), np.ones(POINTS), np.zeros((POINTS, len(offsets))), offsets)


# random walk against its fitted line

@pytest.mark.parametrize("count", [3, 4, 10, 400])
def test_detrended_walk_closed_form(count):
    # (N^2 - 4)/(15 N); three edges by hand: (w2 - w1)^2/6 summed, so 1/9
    assert on.detrended_walk_variance(count) == pytest.approx((count ** 2 - 4) / (15 * count), rel=1e-9)
    if count == 3:
        assert on.detrended_walk_variance(3) == pytest.approx(1 / 9, rel=1e-12)


def test_detrended_walk_against_the_edge_jitter():
    # the mean of edge_jitter^2 over many seeded walks
    generator = np.random.default_rng(11)
    count, walks, step = 40, 4000, 1e-15
    squares = []
    for _ in range(walks):
        walk = np.concatenate(([0.0], np.cumsum(generator.normal(0, step, count - 1))))
        squares.append(wf.edge_jitter(PERIOD * np.arange(count) + walk) ** 2)
    assert np.mean(squares) == pytest.approx(on.detrended_walk_variance(count) * step ** 2, rel=0.05)


def test_detrended_walk_needs_three_edges():
    with pytest.raises(wf.MeasurementError):
        on.detrended_walk_variance(2)


def test_edge_step_variance():
    # sinusoidal Gamma: (S/2)(PEAK^2/2) T / omega^2
    isf = PEAK * np.sin(2 * math.pi * PHASES)
    expected = WHITE / 2 * PEAK ** 2 / 2 * PERIOD / (2 * math.pi / PERIOD) ** 2
    assert on.edge_step_variance(isf, WHITE, PERIOD) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(wf.MeasurementError):
        on.edge_step_variance(isf, -WHITE, PERIOD)


# kick measurement

def test_kick_response_of_a_delay():
    # each kick delays every later edge by 1 fs more: a phase step of -2 pi 1 fs / T
    crossings = 1e-9 + PERIOD / 2 * np.arange(200)
    starts = 1e-9 + PERIOD * np.array([10.3, 30.3, 50.3, 70.3, 90.3])
    kicked = crossings + 1e-15 * np.searchsorted(starts[:-1], crossings)
    steps, settling = on.kick_response(crossings, kicked, starts, PERIOD)
    assert steps == pytest.approx(np.full(4, -2 * math.pi * 1e-15 / PERIOD), rel=1e-6)
    assert settling == pytest.approx(0.0, abs=1e-9)


def test_kick_response_refuses_missing_crossings():
    crossings = 1e-9 + PERIOD / 2 * np.arange(200)
    starts = 1e-9 + PERIOD * np.array([10.3, 30.3, 50.3])
    with pytest.raises(wf.MeasurementError):
        on.kick_response(crossings, crossings[:-1], starts, PERIOD)


def test_kick_phases():
    rises = 1e-9 + PERIOD * np.arange(10)
    phases = on.kick_phases(rises, rises[[2, 5]] + PERIOD * np.array([0.25, 0.9]))
    assert phases == pytest.approx([0.25, 0.9])
    with pytest.raises(wf.MeasurementError):
        on.kick_phases(rises, [rises[-1] + PERIOD / 2])


def test_on_cycle_wraps():
    values = on.on_cycle([0.75, 0.25], [1.0, 3.0], 4)
    assert values == pytest.approx([2.0, 3.0, 2.0, 1.0])


# noise plots

def test_device_noise_adds_up():
    vectors = {"frequency": np.array([1e6]), "onoise_spectrum": np.array([3.0]),
               "onoise_n.xvco.xpair_p.nsg13_lv_nmos": np.array([2.0]),
               "onoise_n.xvco.xpair_p.nsg13_lv_nmos_flicker": np.array([1.5]),
               "onoise_r.xcoil.r1": np.array([1.0])}
    devices = on.device_noise(vectors)
    assert devices == {"xvco.xpair_p.nsg13_lv_nmos": pytest.approx([2.0]), "xcoil.r1": pytest.approx([1.0])}
    assert on.group_of("xvco.xpair_p.nsg13_lv_nmos") == "pair"
    assert on.group_of("xvco.xswitch0.nsg13_lv_nmos") == "tank"
    assert on.group_of("xqdiv.x10.nsg13_lv_nmos") == "qdiv_load"


def test_device_noise_that_misses_a_device():
    vectors = {"onoise_spectrum": np.array([4.0]), "onoise_r.xcoil.r1": np.array([1.0])}
    with pytest.raises(BenchError):
        on.device_noise(vectors)


RAW = """Title: test
Date: now
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_spectrum\tvoltage^2-density
\t2\tonoise_r.xcoil.r1\tvoltage^2-density
Values:
 0\t1e6
\t2e-22
\t2e-22
 1\t1e7
\t1e-22
\t1e-22
"""


def test_read_raw(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    vectors = on.read_raw(path)
    assert vectors["frequency"] == pytest.approx([1e6, 1e7])
    assert vectors["onoise_r.xcoil.r1"] == pytest.approx([2e-22, 1e-22])


def test_read_raw_truncated(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW[:-12])
    with pytest.raises(BenchError):
        on.read_raw(path)


def test_read_raw_garbled(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("1e-22\n\t1e-22", "1e-22\n\tone"))
    with pytest.raises(BenchError):
        on.read_raw(path)


def test_edge_step_variance_of_a_held_current():
    # samples held for a quarter period: the fundamental's share falls by sinc^2(1/4)
    isf = PEAK * np.sin(2 * math.pi * PHASES)
    flat = on.edge_step_variance(isf, WHITE, PERIOD)
    held = on.edge_step_variance(isf, WHITE, PERIOD, hold=PERIOD / 4)
    shaped = (math.sin(math.pi / 4) / (math.pi / 4)) ** 2
    assert held == pytest.approx(flat * shaped, rel=1e-9)


# seeded check's windows

def test_check_windows_take_off_the_quiet_run():
    # the quiet run drifts and alternates; the noisy run adds an alternating
    # 0.2 ps on top, and only that is left after the correction
    cycles, windows = 50, 3
    k = np.arange(cycles * windows + 7)
    quiet = PERIOD * k + 1e-16 * k ** 2 + 5e-15 * (-1.0) ** k
    noisy = quiet + 0.2e-12 * (-1.0) ** k
    corrected, raw, floor = on.check_windows(noisy, quiet, cycles, windows)
    assert corrected == pytest.approx(0.2e-12 * math.sqrt(1 - 3 / (cycles ** 2 - 1)), rel=1e-6)
    assert floor > 5e-15
    assert raw > corrected


def test_check_windows_refuse_unequal_runs():
    edges = PERIOD * np.arange(200)
    with pytest.raises(wf.MeasurementError):
        on.check_windows(edges[:-1], edges, 50, 3)
    with pytest.raises(wf.MeasurementError):
        on.check_windows(edges, edges, 50, 5)


# bias points

def test_held_points_start_at_the_rising_crossing():
    time = np.arange(0, 10 * PERIOD, PERIOD / 200)
    wave = 0.5 * np.sin(2 * math.pi * time / PERIOD + 0.3)
    table = {"time": time, "v(tank_p)": 1.2 + wave, "v(tank_n)": 1.2 - wave}
    held = on.held_points(table, 4)
    difference = [point["v(tank_p)"] - point["v(tank_n)"] for point in held]
    assert difference == pytest.approx([0.0, 1.0, 0.0, -1.0], abs=1e-3)


# held bias point deck

class Corner:
    vdd = 1.2


def test_bias_deck_holds_the_latches_and_goes_straight_to_gmin_stepping():
    held = {f"v({node})": 0.9 for node in ("tank_p", "tank_n") + on.LATCH_NODES}
    lines = on.bias_deck(Corner(), 6, 0.5, held, OFFSETS, 7.8e9, "bias0").splitlines()
    nodeset = [line for line in lines if line.startswith(".nodeset")]
    assert len(nodeset) == 1 and all(f"v({node})=0.9" in nodeset[0] for node in on.LATCH_NODES)
    assert lines.index(".option noopiter") < lines.index(".control")


def test_varactor_bias_network_is_a_group_of_its_own():
    network = [prefix for item in on.varactor_slices(BLOCKS) for prefix in item.devices]
    assert on.group_of("xvco.xrgate_p1.nr1", network) == "varactor_bias"
    assert on.group_of("xbias.xrvar1_top.nr1", network) == "varactor_bias"
    assert on.group_of("xbias.xcvar3.r1", network) == "varactor_bias"
    assert on.group_of("xbias.xout_vco.nsg13_lv_pmos", network) == "bias"
    assert on.group_of("xvco.xvaractor_p1.nsg13_lv_nmos", network) == "tank"
    assert on.group_of("xvco.xpair_n.nsg13_lv_nmos", network) == "pair"


# varactor slices from the netlist

BLOCKS = (Path(__file__).resolve().parent.parent / "spice" / "vco.sp").read_text() + \
    (Path(__file__).resolve().parent.parent / "spice" / "bias.sp").read_text()


def test_slices_come_from_the_vco_ports():
    slices = on.varactor_slices(BLOCKS)
    assert [item.net for item in slices] == ["vb_var1", "vb_var2", "vb_var3"]
    assert slices[0].gates == ("xvco.gate_n1", "xvco.gate_p1")
    assert set(slices[2].devices) == {"xvco.xrgate_p3.", "xvco.xrgate_n3.", "xbias.xrvar3.", "xbias.xcvar3."}


def test_slices_follow_renamed_instances():
    # a redrawn slice keeps its port and varactor but not its instance names
    renamed = BLOCKS.replace("xrgate_p2 ", "xr17 ").replace("xrvar2_top ", "xreference_r4 ")
    slices = on.varactor_slices(renamed)
    assert "xvco.xr17." in slices[1].devices and "xbias.xreference_r4." in slices[1].devices
    assert slices[1].gates == ("xvco.gate_n2", "xvco.gate_p2")


def test_slice_without_a_varactor_gate():
    with pytest.raises(BenchError):
        on.varactor_slices(BLOCKS.replace("xrgate_p3 gate_p3 vb_var3", "xrgate_p3 gate_p3 vss")
                           .replace("xrgate_n3 gate_n3 vb_var3", "xrgate_n3 gate_n3 vss"))


def test_slices_without_the_subcircuits():
    with pytest.raises(BenchError):
        on.varactor_slices((Path(__file__).resolve().parent.parent / "spice" / "bias.sp").read_text())


# slice gains

def test_step_signs_are_balanced():
    for count in (1, 2, 3, 4):
        signs = on.step_signs(count)
        assert signs.shape[1] == count and len(signs) >= count + 1
        assert np.all(signs.sum(axis=0) == 0)
        assert np.allclose(signs.T @ signs, len(signs) * np.eye(count))


def test_slice_gains_of_a_known_plane():
    # f = 7.8 GHz - 6, 78 and 124 MHz/V with a quadratic term in each bias,
    # which the balanced steps cancel
    gains = np.array([-6e6, -78e6, -124e6])
    rest = np.array([0.58, 0.93, 1.2])
    voltages = rest + 0.02 * on.step_signs(3)
    frequencies = 7.8e9 + (voltages - rest) @ gains + 5e8 * np.sum((voltages - rest) ** 2, axis=1)
    assert on.slice_gains(voltages, frequencies) == pytest.approx(gains, rel=1e-9)


def test_slice_gains_need_every_bias_to_move():
    voltages = np.array([[0.6, 0.9], [0.62, 0.9], [0.58, 0.9]])
    with pytest.raises(wf.MeasurementError):
        on.slice_gains(voltages, [7.8e9, 7.79e9, 7.81e9])


@pytest.mark.parametrize("frequencies", [[7.8e9, 7.8e9, math.nan, 7.8e9], [7.8e9, 7.8e9, 7.8e9],
                                         [7.8e9, 0, 7.8e9, 7.8e9]])
def test_slice_gains_refuse_garbled_runs(frequencies):
    with pytest.raises(wf.MeasurementError):
        on.slice_gains(0.6 + 0.02 * on.step_signs(3), frequencies)


# phase noise through the gates

GAIN = -80e6
RESISTOR = 4 * 1.380649e-23 * 300 * 20.7e3


def test_one_gate_gives_k_squared_s_over_f_squared():
    found = on.fm_phase_noise({"g": GAIN}, {"r": {"g": np.full(2, RESISTOR)}}, {"r": [np.zeros(2)]}, [("g",)], OFFSETS)
    assert found["r"] == pytest.approx(GAIN ** 2 * RESISTOR / OFFSETS ** 2, rel=1e-12)


def slice_of_two(bias):
    # the slice bias reaches both gates alike, each gate resistor its own gate
    # and the other through the bias node in quadrature at a fortieth
    def sums(first, second):
        return np.abs(np.sqrt(first) + 1j * np.sqrt(second)) ** 2
    leak = RESISTOR / 1600
    at_gates = {"bias": {"p": np.full(2, bias), "n": np.full(2, bias)},
                "resistor_p": {"p": np.full(2, RESISTOR), "n": np.full(2, leak)},
                "resistor_n": {"p": np.full(2, leak), "n": np.full(2, RESISTOR)}}
    together = {"bias": np.full(2, 4 * bias), "resistor_p": sums(np.full(2, RESISTOR), np.full(2, leak)),
                "resistor_n": sums(np.full(2, leak), np.full(2, RESISTOR))}
    return at_gates, together


def test_a_slice_takes_its_bias_in_amplitude_and_its_resistors_in_power():
    bias = 1.5e-16
    at_gates, together = slice_of_two(bias)
    correlations = {device: [on.gate_correlation([at_gates[device]["p"], at_gates[device]["n"]], together[device])]
                    for device in at_gates}
    assert correlations["bias"][0] == pytest.approx([1, 1])
    assert correlations["resistor_p"][0] == pytest.approx([0, 0], abs=1e-9)
    found = on.fm_phase_noise({"p": GAIN / 2, "n": GAIN / 2}, at_gates, correlations, [("p", "n")], OFFSETS)
    assert found["bias"] == pytest.approx(GAIN ** 2 * bias / OFFSETS ** 2, rel=1e-9)
    own = (GAIN / 2) ** 2 * RESISTOR * (1 + 1 / 1600) / OFFSETS ** 2
    assert found["resistor_p"] == pytest.approx(own, rel=1e-9)
    assert found["resistor_n"] == pytest.approx(own, rel=1e-9)


def test_two_slices_add_in_power():
    at_gates = {"one": {"a": np.full(2, RESISTOR), "b": np.zeros(2)},
                "two": {"a": np.zeros(2), "b": np.full(2, 2 * RESISTOR)}}
    correlations = {"one": [np.zeros(2), np.zeros(2)], "two": [np.zeros(2), np.zeros(2)]}
    found = on.fm_phase_noise({"a": GAIN, "b": GAIN / 2}, at_gates, correlations, [("a",), ("b",)], OFFSETS)
    assert sum(found.values()) == pytest.approx(1.5 * GAIN ** 2 * RESISTOR / OFFSETS ** 2, rel=1e-12)


def test_shared_noise_between_slices():
    every = {"bias": np.full(2, 4.0), "resistor": np.full(2, 1.0)}
    apart = {"bias": [np.full(2, 1.0), np.full(2, 1.0)], "resistor": [np.full(2, 1.0), np.zeros(2)]}
    assert on.cross_slice_share(apart, every) == pytest.approx(2 / 5)
    assert on.cross_slice_share(apart, {"bias": np.full(2, 2.0), "resistor": np.full(2, 1.0)}) == pytest.approx(0)
    with pytest.raises(wf.MeasurementError):
        on.cross_slice_share(apart, {"bias": np.full(2, 2.0)})


@pytest.mark.parametrize("broken", ["missing gate", "negative", "not finite", "short", "no gain", "nan gain",
                                    "correlation", "no correlation"])
def test_garbled_gate_noise_fails(broken):
    at_gates, together = slice_of_two(1.5e-16)
    gains = {"p": GAIN / 2, "n": GAIN / 2}
    correlations = {device: [np.ones(2)] for device in at_gates}
    if broken == "missing gate":
        del at_gates["bias"]["n"]
    elif broken == "negative":
        at_gates["bias"]["p"] = np.array([1e-16, -1e-16])
    elif broken == "not finite":
        at_gates["resistor_n"]["n"] = np.array([math.inf, 1e-16])
    elif broken == "short":
        at_gates["resistor_p"]["p"] = np.array([1e-16])
    elif broken == "no gain":
        del gains["n"]
    elif broken == "nan gain":
        gains["p"] = math.nan
    elif broken == "correlation":
        correlations["bias"] = [np.array([1.0, 1.3])]
    else:
        del correlations["resistor_p"]
    with pytest.raises(wf.MeasurementError):
        on.fm_phase_noise(gains, at_gates, correlations, [("p", "n")], OFFSETS)


def test_a_sum_that_cannot_come_from_its_gates():
    with pytest.raises(wf.MeasurementError):
        on.gate_correlation([np.full(2, 1.0), np.full(2, 1.0)], np.full(2, 9.0))


def test_every_device_silent_at_the_gates():
    with pytest.raises(wf.MeasurementError):
        on.fm_phase_noise({"g": GAIN}, {"r": {"g": np.zeros(2)}}, {"r": [np.zeros(2)]}, [("g",)], OFFSETS)


def test_logged_values(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("bias_0 = 5.8e-01\nmoved_0 = 6.1e-01\nbias_1 = one\n")
    assert on.logged_values(path, ["bias_0", "moved_0"]) == {"bias_0": 0.58, "moved_0": 0.61}
    with pytest.raises(BenchError):
        on.logged_values(path, ["bias_1"])
    with pytest.raises(BenchError):
        on.logged_values(path, ["moved_1"])
    with pytest.raises(BenchError):
        on.logged_values(tmp_path / "absent.txt", ["bias_0"])


def test_gate_deck_sums_each_slice_and_every_gate():
    held = {f"v({node})": 0.9 for node in ("tank_p", "tank_n") + on.LATCH_NODES}
    body, outputs = on.gate_deck(Corner(), 6, 0.5, held, on.varactor_slices(BLOCKS), OFFSETS, "gate_noise")
    lines = body.splitlines()
    assert "esum0 sum0 0 poly(2) xvco.gate_n1 0 xvco.gate_p1 0 0 1 1" in lines
    assert outputs[-4:] == ["sum0", "sum1", "sum2", "sum"]
    assert sum(line.startswith("noise v(") for line in lines) == 10
