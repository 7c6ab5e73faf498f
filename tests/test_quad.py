import numpy as np
import pytest

from dawnquad import quad
from dawnquad import waveform as wf
from dawnquad.deck import BenchError

CODES = (-16, 0, 16)


# comparator threshold from its decisions

def test_decision_threshold_high_above():
    levels = [-8e-3, 8e-3, 0.0, 4e-3, 2e-3, 1e-3, 1.5e-3]
    highs = [False, True, False, True, True, False, True]
    threshold, polarity, width = wf.decision_threshold(levels, highs)
    assert threshold == pytest.approx(1.25e-3)
    assert polarity == 1
    assert width == 0


def test_decision_threshold_high_below():
    levels = [-8e-3, 8e-3, 0.0, -4e-3, -2e-3, -3e-3]
    highs = [True, False, False, True, False, True]
    threshold, polarity, width = wf.decision_threshold(levels, highs)
    assert threshold == pytest.approx(-2.5e-3)
    assert polarity == -1
    assert width == 0


def test_decision_threshold_refuses_one_way():
    with pytest.raises(wf.MeasurementError, match="outside"):
        wf.decision_threshold([-8e-3, 8e-3, 0.0], [True, True, True])


@pytest.mark.parametrize("side", [1, -1])
def test_decision_threshold_through_a_dither(side):
    # one high at 1 mV and one low at 2 mV: the dither spans 1 to 2 mV
    levels = side * np.array([-8e-3, 8e-3, 1e-3, 2e-3, 0.5e-3, 3e-3])
    highs = [False, True, True, False, False, True]
    threshold, polarity, width = wf.decision_threshold(levels, highs)
    assert threshold == pytest.approx(side * 1.5e-3)
    assert polarity == side
    assert width == pytest.approx(1e-3)


def test_decision_threshold_refuses_missing_decisions():
    with pytest.raises(wf.MeasurementError):
        wf.decision_threshold([-8e-3, 8e-3, 0.0], [False, True])


# decisions read from a comparator run

class Corner:
    vdd = 1.2
    fref = 250e6
    clock_period = 8e-9


def comparator_table(levels, highs, threshold=None):
    """Staircase test level, one step a clk cycle, with dec as given; clk falls 2 ns in and every 8 ns."""
    time = np.arange(0, 2e-9 + len(levels) * 8e-9, 10e-12)
    cycle = np.clip(np.floor((time - 2e-9 + 4e-9) / 8e-9).astype(int), 0, len(levels) - 1)
    phase = np.mod(time - 2e-9, 8e-9)
    clk = np.where((time >= 2e-9) & (phase < 4e-9), 0.0, 1.2)
    dec = np.where(time >= 2.2e-9, np.array(highs, dtype=float)[np.clip(np.floor((time - 2.2e-9) / 8e-9).astype(int),
                                                                        0, len(levels) - 1)] * 1.2, 0.0)
    return {"time": time, "xor": np.array(levels)[cycle], "v(dec)": dec, "v(clk)": clk}


def test_decisions_pair_each_level_with_its_own_decision():
    levels = [-8e-3, 8e-3, 0.0, 4e-3, 2e-3]
    highs = [False, True, False, True, True]
    read_levels, read_highs = quad.decisions(Corner(), comparator_table(levels, highs), range(5))
    assert np.allclose(read_levels, levels)
    assert list(read_highs) == highs


def test_decisions_keep_only_the_cycles_asked_for():
    levels = [-8e-3, -8e-3, 8e-3, 8e-3, 8e-3]
    highs = [True, False, True, True, True]
    read_levels, read_highs = quad.decisions(Corner(), comparator_table(levels, highs), [1, 4])
    assert np.allclose(read_levels, [-8e-3, 8e-3])
    assert list(read_highs) == [False, True]


def test_decisions_refuse_a_run_cut_short():
    table = comparator_table([0.0] * 6, [True] * 6)
    with pytest.raises(BenchError, match="clk fell"):
        quad.decisions(Corner(), table, range(8))


# the plant's XOR average against the code

def test_code_at_known_crossing():
    averages = (-12e-3, 1.5e-3, 15.6e-3)
    assert quad.code_at(CODES, averages, 3e-3) == pytest.approx(16 * 1.5 / 14.1)
    assert quad.code_at(CODES, averages, -5e-3) == pytest.approx(-16 * 6.5 / 13.5)


def test_code_at_extends_the_end_segments():
    averages = (-12e-3, 1.5e-3, 15.6e-3)
    assert quad.code_at(CODES, averages, 20e-3) == pytest.approx(16 + 16 * 4.4 / 14.1)
    assert quad.code_at(CODES, averages, -20e-3) == pytest.approx(-16 - 16 * 8 / 13.5)


def test_code_at_with_a_falling_average():
    averages = (12e-3, 0.0, -12e-3)
    assert quad.code_at(CODES, averages, -3e-3) == pytest.approx(4.0)


def test_code_at_refuses_a_turning_average():
    with pytest.raises(BenchError):
        quad.code_at(CODES, (1e-3, 2e-3, 1e-3), 1.5e-3)


def test_average_at_matches_the_segments():
    averages = (-12e-3, 1.5e-3, 15.6e-3)
    assert quad.average_at(CODES, averages, 8) == pytest.approx(1.5e-3 + 8 * 14.1e-3 / 16)
    assert quad.average_at(CODES, averages, -20) == pytest.approx(-12e-3 - 4 * 13.5e-3 / 16)


# dq_ctrl's searches around a plant with known crossings

@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    folder = tmp_path_factory.mktemp("harness")
    return quad.build(folder), folder


def plant(folder, shorted_high, averages, straight, swapped, ofs):
    measured = {"shorted": [code <= shorted_high for code in range(32)], "averages": averages}
    path = folder / "plant.txt"
    quad.write_plant(Corner(), path, measured, (ofs, (straight, swapped)))
    return path


def run_harness(harness, mode, path):
    program, folder = harness
    return quad.harness(program, folder, mode, path)


def test_offset_search_keeps_the_last_high_code(harness):
    path = plant(harness[1], 12, (-14e-3, 0.0, 14e-3), (0.0, 1), (0.0, -1), 12)
    assert run_harness(harness, "offset", path)["ofs"] == 12
    path = plant(harness[1], 21, (-14e-3, 0.0, 14e-3), (0.0, 1), (0.0, -1), 21)
    assert run_harness(harness, "offset", path)["ofs"] == 21


def test_trim_search_lands_on_the_mean_crossing(harness):
    # 0.875 mV a code: straight crosses at code 5, swapped at code 3
    averages = (-14e-3 + 1.5e-3, 1.5e-3, 15.5e-3)
    straight = (1.5e-3 + 5 * 0.875e-3 + 0.1e-3, 1)
    swapped = (1.5e-3 + 3 * 0.875e-3 + 0.1e-3, -1)
    found = run_harness(harness, "trim", plant(harness[1], 15, averages, straight, swapped, 15))
    assert found["ofs"] == 15
    assert abs(found["trim"] - 4) <= 1
    assert found["err_trim"] == 0


def test_trim_search_on_the_other_side(harness):
    averages = (-14e-3, 0.0, 14e-3)
    level = -9 * 0.875e-3
    found = run_harness(harness, "trim", plant(harness[1], 15, averages, (level, 1), (level, -1), 15))
    assert abs(found["trim"] + 9) <= 1
    assert found["err_trim"] == 0


def test_trim_search_saturates_with_err(harness):
    averages = (-14e-3, 0.0, 14e-3)
    found = run_harness(harness, "trim", plant(harness[1], 15, averages, (40e-3, 1), (40e-3, -1), 15))
    assert found["trim"] == 31
    assert found["err_trim"] == 1


def test_decision_polarity_against_the_code_raises_err(harness):
    # An XOR average that falls as the code rises turns both searches outwards.
    averages = (14e-3, 0.0, -14e-3)
    found = run_harness(harness, "trim", plant(harness[1], 15, averages, (1e-3, 1), (1e-3, -1), 15))
    assert found["err_trim"] == 1


def test_harness_refuses_the_wrong_ofs(harness):
    path = plant(harness[1], 12, (-14e-3, 0.0, 14e-3), (0.0, 1), (0.0, -1), 20)
    with pytest.raises(BenchError):
        run_harness(harness, "trim", path)


def test_harness_refuses_a_garbled_plant(harness):
    path = harness[1] / "garbled.txt"
    path.write_text("short " + " ".join(["1"] * 31) + "\naverage 0 0.001\n")
    with pytest.raises(BenchError):
        run_harness(harness, "offset", path)
    path.write_text("short " + " ".join(["1"] * 32) + "\naverage zero 0.001\n")
    with pytest.raises(BenchError):
        run_harness(harness, "offset", path)
    path.write_text("short " + " ".join(["1"] * 32) + "\naverage 0 0.001\n")
    with pytest.raises(BenchError):
        run_harness(harness, "offset", path)
