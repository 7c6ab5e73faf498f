import os
import re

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


# the comparator's threshold and its sense

def staircase(levels, highs):
    return comparator_table(levels, highs)


def search_table(threshold, chop):
    """Decisions at the levels that the widening search would visit, for a comparator with the given threshold."""
    reads = np.cumsum(quad.WAITS) - 1
    up = threshold > -quad.RANGE
    levels, highs = [], []
    level = -quad.RANGE
    lower = upper = None
    for _ in reads:
        high = level > threshold if chop == 0 else level < threshold
        levels.append(level)
        highs.append(high)
        if lower is not None and upper is not None:
            if (level > threshold) == (lower > threshold):
                lower = level
            else:
                upper = level
            level = 0.5 * (lower + upper)
        elif up:
            lower = level
            if level >= threshold:
                upper, lower = level, levels[-2] if len(levels) > 1 else -quad.RANGE
                level = 0.5 * (lower + upper)
            else:
                level = quad.RANGE if level < 0 else 2 * level
        else:
            upper = level
            if level <= threshold:
                lower, upper = level, levels[-2]
                level = 0.5 * (lower + upper)
            else:
                level = 2 * level
    cycle_levels, cycle_highs = [], []
    for k, read in enumerate(reads):
        while len(cycle_levels) <= read:
            cycle_levels.append(levels[k])
            cycle_highs.append(highs[k])
    return comparator_table(cycle_levels, cycle_highs)


@pytest.mark.parametrize("chop, value", [(0, 1.3e-3), (0, -4.1e-3), (1, 2.2e-3), (1, -6.5e-3)])
def test_threshold_inside_the_first_range(chop, value):
    found, side, width = quad.threshold(Corner(), search_table(value, chop), chop)
    assert found == pytest.approx(value, abs=0.05e-3)
    assert side == quad.sense(chop)
    assert width == 0


@pytest.mark.parametrize("chop, value", [(0, 23e-3), (0, -31e-3), (1, 17e-3), (1, -27e-3)])
def test_threshold_found_after_widening(chop, value):
    found, side, _ = quad.threshold(Corner(), search_table(value, chop), chop)
    assert found == pytest.approx(value, abs=0.1e-3)
    assert side == quad.sense(chop)


def test_threshold_refuses_one_way_decisions():
    reads = int(np.cumsum(quad.WAITS)[-1])
    table = comparator_table([1e-3 * k for k in range(reads)], [False] * reads)
    with pytest.raises(BenchError, match="beyond the levels searched"):
        quad.threshold(Corner(), table, 0)


def test_threshold_refuses_the_wrong_sense():
    # dec high below the threshold with chop low
    table = search_table(2e-3, 1)
    with pytest.raises(BenchError, match="other way"):
        quad.threshold(Corner(), table, 0)


def test_threshold_run_widens_towards_the_sense():
    deck = quad.threshold_run(Corner(), "straight", 0)
    assert deck.count("let level = 2 * level") == len(quad.WAITS) - 2
    assert "if first eq 0" in deck
    assert "if first eq 1" in quad.threshold_run(Corner(), "swapped", 1)


# the detector's offsets from the fitted averages and thresholds

SKEWS = (-4.8, 0.2, 5.2)


def fitted(offset=1.5e-3, slope=2.5e-3, swap_offset=None):
    """Averages in both input-swap states for a lane skew of SKEWS and a detector whose XOR offset is offset."""
    swap_offset = offset if swap_offset is None else swap_offset
    averages = [offset + slope * skew for skew in SKEWS]
    swapped = [2 * swap_offset - average for average in averages]
    return averages, swapped


def test_detector_offsets_known_answer():
    averages, swapped = fitted()
    offsets = quad.detector_offsets(SKEWS, averages, swapped, 1.0e-3, -2.0e-3)
    assert offsets["slope"] == pytest.approx(2.5e-3)
    assert offsets["lane_offset"] == pytest.approx(1.5e-3)
    assert offsets["swap_offset"] == pytest.approx(1.5e-3)
    assert offsets["threshold_mean"] == pytest.approx(-0.5e-3)
    # 2.5 mV a degree over 5 degrees a 16 codes: 0.78125 mV a code
    per_code = 2.5e-3 * 5 / 16
    zero = 1.5e-3 + 0.2 * 2.5e-3
    assert offsets["states"][0] == pytest.approx((1.0e-3 - zero) / per_code)
    assert offsets["states"][1] == pytest.approx((-2.0e-3 - zero) / per_code)
    assert offsets["states"][2] == pytest.approx(-(1.0e-3 - 2 * 1.5e-3 + zero) / per_code)
    assert offsets["null"] == pytest.approx(-0.2 * 16 / 5)


def test_detector_offsets_mean_cancels_every_offset():
    for offset, straight, swapped in ((4e-3, 3e-3, -1e-3), (-3e-3, -5e-3, 2e-3)):
        averages, swapped_averages = fitted(offset)
        offsets = quad.detector_offsets(SKEWS, averages, swapped_averages, straight, swapped)
        assert offsets["null"] == pytest.approx(-0.2 * 16 / 5)


def test_detector_offsets_refuse_a_flat_skew():
    averages, swapped = fitted()
    with pytest.raises(BenchError):
        quad.detector_offsets((0.2, 0.2, 0.2), averages, swapped, 0.0, 0.0)


def test_detector_offsets_refuse_missing_points():
    averages, swapped = fitted()
    with pytest.raises(BenchError):
        quad.detector_offsets(SKEWS[:2], averages[:2], swapped[:2], 0.0, 0.0)
    with pytest.raises(BenchError):
        quad.detector_offsets(SKEWS, averages, swapped[:2] + [float("nan")], 0.0, 0.0)


# shorted-input decisions

def test_shorted_decisions_read_each_code(tmp_path):
    highs = [k >= 19 for k in range(32)]
    table = comparator_table([0.0] * 32, highs)
    keep = table["time"] < 2e-9 + 31 * 8e-9 + 7e-9
    table = {name: column[keep] for name, column in table.items()}

    class Folder(Corner):
        folder = tmp_path

    columns = ["time", "xor", "v(dec)", "v(clk)"]
    rows = "\n".join(" ".join(f"{table[name][k]:.9e}" for name in columns) for k in range(len(table["time"])))
    (tmp_path / "shorted.txt").write_text(" ".join(columns) + "\n" + rows + "\n")
    assert list(quad.shorted_decisions(Folder(), "shorted")) == highs
    (tmp_path / "shorted.txt").write_text(" ".join(columns) + "\n" + rows[: len(rows) // 2] + "\n")
    with pytest.raises(BenchError):
        quad.shorted_decisions(Folder(), "shorted")


# the comparator's own offset

def test_comparator_offset_known_answer():
    offset, degrees = quad.comparator_offset(1.0e-3, -3.0e-3, 2.5e-3)
    assert offset == pytest.approx(2.0e-3)
    assert degrees == pytest.approx(0.8)


def test_comparator_offset_turns_with_the_thresholds():
    offset, degrees = quad.comparator_offset(-3.0e-3, 1.0e-3, 2.5e-3)
    assert offset == pytest.approx(-2.0e-3)
    assert degrees == pytest.approx(-0.8)
    assert quad.comparator_offset(1.0e-3, -3.0e-3, -2.5e-3)[1] == pytest.approx(-0.8)


def test_comparator_offset_refuses_garbled_input():
    with pytest.raises(BenchError):
        quad.comparator_offset(float("nan"), 0.0, 2.5e-3)
    with pytest.raises(BenchError):
        quad.comparator_offset(1e-3, 0.0, 0.0)


# decks: qed must draw its mismatch first in the whole circuit and in its own deck

def instances(text):
    return [line.split()[0] for line in text.splitlines() if line.startswith("x")]


def test_detector_draws_first_and_bias_last_in_both_decks():
    for text in (quad.qd.circuit(Corner()), quad.qd.detector_circuit(Corner())):
        names = instances(text)
        assert names[0] == "xqed"
        assert names[-1] == "xbias"


def test_detector_deck_holds_no_divider_and_rests_the_lanes():
    text = quad.detector_body(Corner(), 0.99, quad.comparator_runs(Corner(), 16, "comparator"))
    names = instances(text)
    for name in ("xqdiv", "xobuf_i", "xobuf_q", "xdiv2", "xdiv8_first"):
        assert name not in names
    assert "vlane lane 0 0.85" in text
    assert text.count("rlane_") == 4
    assert "vinject_common inject_common 0 0.99" in text
    assert "rinject_p inject_p xqed.xor_p 1\n" in text
    assert "wrdata comparator.txt" in text and "wrdata straight_comparator.txt" in text


def test_quarter_circuit_runs_the_quarter_path():
    text = quad.qd.circuit(Corner(), rate="quarter")
    names = instances(text)
    assert names[0] == "xqed" and names[-1] == "xbias"
    assert names.index("xqpre") > max(names.index("xdiv2"), names.index("xdiv8_first"))
    assert "vrate rate 0 1.2\n" in text and "vqtrim5 qtrim5 0 0\n" in text and "vtrim5 trim5 0 0\n" in text
    assert "v(i_p)=0.85 v(i_n)=0.85 v(q_p)=0.85 v(q_n)=0.85" in text
    assert "v(quarter_i_p)=0.91 v(quarter_i_n)=0.91 v(quarter_q_p)=0.91 v(quarter_q_n)=0.91" in text


def test_half_circuit_holds_the_quarter_path_off():
    text = quad.qd.circuit(Corner())
    assert "vrate rate 0 0\n" in text and "xqpre " in text
    assert "v(i_p)=" not in text


def test_unloaded_circuit_runs_at_half_rate_only():
    with pytest.raises(BenchError):
        quad.qd.circuit(Corner(), divider=False, rate="quarter")
    with pytest.raises(SystemExit):
        quad.main(["--unloaded", "--rate", "quarter"])


def test_rate_levels_put_the_code_on_the_running_bank():
    half = quad.qd.rate_levels(-6)
    assert half["rate"] == 0 and half["trim1"] == 1 and half["trim2"] == 1
    assert not any(half[f"qtrim{k}"] for k in range(6))
    quarter = quad.qd.rate_levels(5, "quarter")
    assert quarter["rate"] == 1 and quarter["qtrim5"] == 1 and quarter["qtrim0"] == 1 and quarter["qtrim2"] == 1
    assert not any(quarter[f"trim{k}"] for k in range(6))
    with pytest.raises(BenchError):
        quad.qd.rate_levels(0, "third")


def test_quarter_clock_run_sets_qtrim_and_runs_quarter_cycles():
    text = quad.clock_run(1.2, "run", 3, 1, 16, rate="quarter")
    assert "alter vqtrim0 dc = 1.2\n" in text and "alter vqtrim1 dc = 1.2\n" in text
    assert "alter vtrim0 dc = 0\n" in text and "alter vrate dc = 1.2\n" in text
    stop = float(re.search(r"^tran \S+ (\S+)", text, re.M)[1])
    assert stop == pytest.approx((quad.QUARTER_SETTLE + quad.QUARTER_MEASURED + quad.TAIL) * 4 / quad.qd.INPUT,
                                 rel=1e-5)


def test_quarter_window_spans_the_same_cycles_at_half_the_frequency():
    start, stop = quad.qd.window(8, 4, "quarter")
    assert start == pytest.approx(8 * 4 / quad.qd.INPUT)
    assert stop == pytest.approx(12 * 4 / quad.qd.INPUT)
    assert quad.qd.output("quarter") == pytest.approx(quad.qd.OUTPUT / 2)


def test_plant_names_the_quarter_rate_first(tmp_path):
    measured = {"shorted": [True] * 32, "averages": {0: [0.0, 1.0, 2.0], 1: [2.0, 1.0, 0.0]},
                "xofs": [(0, 1.0), (16, 0.0), (31, -1.0)]}
    quad.write_plant(Corner(), tmp_path / "quarter.txt", measured, rate="quarter")
    quad.write_plant(Corner(), tmp_path / "half.txt", measured)
    assert (tmp_path / "quarter.txt").read_text().splitlines()[0] == "rate quarter"
    assert "rate" not in (tmp_path / "half.txt").read_text()


# the harness's printed figures

def test_harness_figures_read_every_name():
    text = "ofs = 14\ntrim = -3\nxofs = 17\nerr_trim = 0\ntracked = -2\ntracked_low = -3\ntracked_high = -2\n"
    found = quad.harness_figures(text, "trim", "log")
    assert found["trim"] == -3
    assert found["xofs"] == 17


def test_harness_figures_refuse_a_missing_or_repeated_name():
    with pytest.raises(BenchError, match="no xofs"):
        quad.harness_figures("ofs = 14\ntrim = 1\nerr_trim = 0\ntracked = 1\ntracked_low = 1\ntracked_high = 1\n",
                             "trim", "log")
    with pytest.raises(BenchError, match="twice"):
        quad.harness_figures("ofs = 14\nofs = 15\n", "offset", "log")
    with pytest.raises(BenchError):
        quad.harness_figures("ofs = fourteen\n", "offset", "log")


# dq_ctrl's searches around a plant with known crossings

@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    folder = tmp_path_factory.mktemp("harness")
    return quad.build(folder), folder


def test_the_bench_takes_the_harness_that_make_built(harness):
    program, _ = harness
    assert quad.built_harness(program) == program


def test_a_missing_harness_names_the_make_target(tmp_path):
    with pytest.raises(BenchError, match="make harness"):
        quad.built_harness(tmp_path / "quad_harness")


def test_a_harness_older_than_its_sources_is_refused(harness, tmp_path):
    program = tmp_path / "quad_harness"
    program.write_bytes(harness[0].read_bytes())
    old = min(path.stat().st_mtime for path in quad.harness_sources()) - 10
    os.utime(program, (old, old))
    with pytest.raises(BenchError, match="older than"):
        quad.built_harness(program)


PER_CODE = 0.75e-3


def plant(folder, shorted_high, offset, straight, swapped, ofs, xofs_step=0.75e-3, per_code=PER_CODE, null=0.0,
          rate="half"):
    """A detector whose XOR average is offset + per_code * (code - null), inverted about offset with the swap."""
    averages = {0: [offset + per_code * (code - null) for code in CODES],
                1: [offset - per_code * (code - null) for code in CODES]}
    measured = {"shorted": [code <= shorted_high for code in range(32)], "averages": averages,
                "xofs": [(0, 16 * xofs_step), (16, 0.0), (31, -15 * xofs_step)]}
    path = folder / "plant.txt"
    quad.write_plant(Corner(), path, measured, (ofs, (straight, swapped)), rate)
    return path


def run_harness(harness, mode, path):
    program, folder = harness
    return quad.harness(program, folder, mode, path)


def test_offset_search_keeps_the_last_high_code(harness):
    path = plant(harness[1], 12, 0.0, (0.0, 1), (0.0, -1), 12)
    assert run_harness(harness, "offset", path)["ofs"] == 12
    path = plant(harness[1], 21, 0.0, (0.0, 1), (0.0, -1), 21)
    assert run_harness(harness, "offset", path)["ofs"] == 21


@pytest.mark.parametrize("null", [4.0, -9.0])
def test_trim_search_lands_on_the_null_through_both_offsets(harness, null):
    # XOR offset +2 mV, comparator thresholds +1.1 and -1.9 mV: four states 1.2 to 5.2 codes apart
    found = run_harness(harness, "trim", plant(harness[1], 15, 2e-3, (1.1e-3, 1), (-1.9e-3, -1), 15, null=null))
    assert found["ofs"] == 15
    assert abs(found["trim"] - null) <= 1
    assert found["err_trim"] == 0
    # the DAC takes the XOR offset to the straight threshold: (2 - 1.1) / 0.75 codes up from 16
    assert found["xofs"] == 17
    assert found["tracked_low"] >= null - 1 and found["tracked_high"] <= null + 1


def test_quarter_rate_search_lands_on_the_null(harness):
    found = run_harness(harness, "trim", plant(harness[1], 15, 2e-3, (1.1e-3, 1), (-1.9e-3, -1), 15, null=-6.0,
                                               rate="quarter"))
    assert abs(found["trim"] + 6) <= 1
    assert found["err_trim"] == 0


def test_xofs_search_goes_down_for_a_negative_offset(harness):
    found = run_harness(harness, "trim", plant(harness[1], 15, -3e-3, (0.0, 1), (0.0, -1), 15))
    assert found["xofs"] == 12
    assert abs(found["trim"]) <= 1


def test_trim_search_saturates_with_err(harness):
    found = run_harness(harness, "trim", plant(harness[1], 15, 0.0, (0.0, 1), (0.0, -1), 15, null=40.0))
    assert found["trim"] == 31
    assert found["err_trim"] == 1


def test_decision_polarity_against_the_code_raises_err(harness):
    # An XOR average that falls as the code rises turns every search outwards.
    found = run_harness(harness, "trim", plant(harness[1], 15, 0.0, (1e-3, 1), (1e-3, -1), 15, per_code=-PER_CODE,
                                               null=3.0))
    assert found["err_trim"] == 1


def test_a_second_search_trims_an_offset_beyond_the_travel(harness):
    # XOR-side offset +8 mV against 31 x 0.2 mV of travel: two states out of reach
    found = run_harness(harness, "trim", plant(harness[1], 15, 8e-3, (0.0, 1), (0.0, -1), 15, per_code=0.2e-3,
                                               null=3.0))
    assert found["err_trim"] == 0
    assert abs(found["trim"] - 3) <= 1


def measured_detector(offset, per_code, null=0.0, xofs_step=0.75e-3):
    averages = {0: [offset + per_code * (code - null) for code in CODES],
                1: [offset - per_code * (code - null) for code in CODES]}
    return {"shorted": [code <= 15 for code in range(32)], "averages": averages,
            "xofs": [(0, 16 * xofs_step), (16, 0.0), (31, -15 * xofs_step)]}


class ReachCorner(Corner):
    def __init__(self, folder):
        self.folder = folder


def test_shifted_moves_both_swap_states_alike():
    measured = measured_detector(1e-3, 0.5e-3)
    moved = quad.shifted(measured, 2e-3)
    assert moved["averages"][0] == pytest.approx([-5e-3, 3e-3, 11e-3])
    assert moved["averages"][1] == pytest.approx([11e-3, 3e-3, -5e-3])
    assert measured["averages"][0] == pytest.approx([-7e-3, 1e-3, 9e-3])
    assert moved["xofs"] == measured["xofs"]


def test_xor_side_offset_takes_the_threshold_mean_off():
    measured = measured_detector(2e-3, 0.5e-3, null=4.0)
    thresholds = (15, ((1.1e-3, 1, 0.0), (-1.9e-3, -1, 0.0)))
    assert quad.xor_side_offset(measured, thresholds) == pytest.approx(2e-3 + 0.4e-3)


def test_offset_reach_is_xofs_range_and_travel(harness):
    # xofs cancels +11.25 and -12 mV, and the bank adds about 31 x 0.2 mV more before a search saturates
    measured = measured_detector(3e-3, 0.2e-3)
    reach = quad.offset_reach(ReachCorner(harness[1]), harness[0], measured, (15, ((0.0, 1, 0.0), (0.0, -1, 0.0))))
    up, up_share = reach[1]
    down, down_share = reach[-1]
    assert 16.0e-3 < up < 18.5e-3 and up_share == pytest.approx(up / 11.25e-3)
    assert -19.0e-3 < down < -17.0e-3 and down_share == pytest.approx(-down / 12e-3)
    assert up_share != pytest.approx(down_share, abs=1e-3)


def test_offset_reach_refuses_a_detector_that_fails_centred(harness):
    measured = measured_detector(0.0, 0.2e-3, null=40.0)
    with pytest.raises(BenchError, match="no XOR-side offset"):
        quad.offset_reach(ReachCorner(harness[1]), harness[0], measured, (15, ((0.0, 1, 0.0), (0.0, -1, 0.0))))


def test_offset_reach_refuses_an_xofs_that_moves_the_wrong_way(harness):
    measured = measured_detector(0.0, 0.2e-3, xofs_step=-0.75e-3)
    with pytest.raises(BenchError, match="xofs"):
        quad.offset_reach(ReachCorner(harness[1]), harness[0], measured, (15, ((0.0, 1, 0.0), (0.0, -1, 0.0))))


def test_harness_refuses_the_wrong_ofs(harness):
    path = plant(harness[1], 12, 0.0, (0.0, 1), (0.0, -1), 20)
    with pytest.raises(BenchError):
        run_harness(harness, "trim", path)


def test_harness_refuses_a_garbled_plant(harness):
    path = harness[1] / "garbled.txt"
    good = plant(harness[1], 12, 0.0, (0.0, 1), (0.0, -1), 12).read_text()
    cases = [
        good.replace("short 1 1 1", "short 1 1", 1),
        good.replace("average 0 0 ", "average 0 zero ", 1),
        good.replace("average 1 0 ", "average 2 0 ", 1),
        "\n".join(line for line in good.splitlines() if not line.startswith("average 1")),
        "\n".join(line for line in good.splitlines() if not line.startswith("xofs")),
        good.replace("xofs 16 0", "xofs 16 0 0", 1),
        good.replace("track_runs", "track_run", 1),
        good[:len(good) // 3],
    ]
    for text in cases:
        path.write_text(text)
        with pytest.raises(BenchError):
            run_harness(harness, "offset", path)


# the comparator's offset against the range of its trim

def test_ofs_saturated_only_when_every_decision_goes_one_way():
    assert not quad.ofs_saturated([code <= 12 for code in range(32)])
    assert not quad.ofs_saturated([code == 0 for code in range(32)])
    assert quad.ofs_saturated([True] * 32)
    assert quad.ofs_saturated([False] * 32)


def test_ofs_saturated_refuses_a_short_list():
    with pytest.raises(BenchError):
        quad.ofs_saturated([True] * 31)


# the worse of the two swap states, and of the four states' codes

@pytest.mark.parametrize("values, expected", [((0.3, -0.8), -0.8), ((-0.8, 0.3), -0.8), ((0.8, -0.3), 0.8),
                                              ((-0.3, 0.8), 0.8), ((2.1, -16.9, 13.0, 9.5), -16.9),
                                              ((9.5, 13.0, -16.9, 2.1), -16.9)])
def test_largest_in_every_order(values, expected):
    assert quad.largest(values) == expected


def test_largest_refuses_empty_or_garbled_input():
    for values in ((), (0.2, float("nan")), ((0.1, 0.2),)):
        with pytest.raises(BenchError):
            quad.largest(values)


class ProbeCorner(Corner):
    def __init__(self, table):
        self.table = table
        self.bodies = []

    def run(self, name, body, columns):
        self.bodies.append(body)
        for column in columns:
            assert column in self.table
        return self.table


def test_coupling_offsets_are_qpre_means_over_whole_cycles():
    quarter = quad.qd.output("quarter")
    time = np.arange(0, 8.5 / quarter, 1 / quarter / 200)
    ripple = 0.3 * np.sin(2 * np.pi * quarter * time)
    corner = ProbeCorner({"time": time, "quarter_i": 0.012 + ripple, "quarter_q": -0.004 - ripple})
    offsets = quad.qd.coupling_offsets(corner)
    assert offsets == pytest.approx((0.012, -0.004), abs=2e-4)
    [probe] = corner.bodies
    assert "wrdata coupling.txt quarter_i quarter_q" in probe and "quarter_gate" not in probe


def test_coupling_run_ends_a_quarter_cycle_past_its_window():
    quarter = quad.qd.output("quarter")
    time = np.arange(0, 7.25 / quarter, 1 / quarter / 200)
    corner = ProbeCorner({"time": time, "quarter_i": 0.01 + 0 * time, "quarter_q": -0.01 + 0 * time})
    assert quad.qd.coupling_offsets(corner) == pytest.approx((0.01, -0.01))
    stop = float(re.search(r"^tran \S+ (\S+)", corner.bodies[0], re.M)[1])
    assert stop == pytest.approx(7.25 / quarter, rel=1e-5)


def test_quarter_circuit_starts_the_coupling_capacitors_holding_the_offsets():
    text = quad.qd.circuit(Corner(), rate="quarter", coupling=(0.012, -0.004))
    assert "v(xobuf_i.quarter_gate_p)=0.904 v(xobuf_i.quarter_gate_n)=0.916" in text
    assert "v(xobuf_q.quarter_gate_p)=0.912 v(xobuf_q.quarter_gate_n)=0.908" in text
    assert "quarter_gate" not in quad.qd.circuit(Corner(), rate="quarter")


def test_the_quad_bench_starts_the_lanes_at_common_mode_at_half_rate_and_the_duty_bench_does_not():
    lanes = quad.qd.lane_start(1.2)
    assert lanes in quad.qd.circuit(Corner(), level_lanes=True)
    assert lanes not in quad.qd.circuit(Corner())
    assert lanes in quad.qd.circuit(Corner(), rate="quarter")
    assert lanes in quad.clock_body(Corner(), True, [], "half")
