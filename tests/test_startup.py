import numpy as np
import pytest

from dawnquad import startup as su
from dawnquad.deck import BenchError


def log_file(tmp_path, text):
    path = tmp_path / "startup.log"
    path.write_text(text)
    return path


def table(stop=5e-6, step=1e-6):
    time = np.arange(0.0, stop + step / 2, step)
    return {"time": time, "vctrl": 0.6 + 0.01 * time / step}


# stop time and lock time

def test_lock_time_runs_from_reset_release():
    assert su.lock_time(16.002e-6, 1.0, release=2e-9) == pytest.approx(16.0e-6)
    assert su.lock_time(8.502e-6, 0.7, release=2e-9) == pytest.approx(8.5e-6)


def test_a_run_that_never_locks_fails():
    with pytest.raises(BenchError, match="no lock"):
        su.lock_time(25.002e-6, 0.0, release=2e-9)
    with pytest.raises(BenchError, match="no lock"):
        su.lock_time(3e-6, float("nan"), release=2e-9)


def test_a_stop_before_release_or_past_the_limit_fails():
    with pytest.raises(BenchError, match="stopped"):
        su.lock_time(1e-9, 1.0, release=2e-9)
    with pytest.raises(BenchError, match="stopped"):
        su.lock_time(30e-6, 1.0, release=2e-9, limit=25e-6)


def test_finish_reads_the_stop_and_cuts_the_table(tmp_path):
    log = log_file(tmp_path, "Note: start\nstopped 3.5E-06 0.8\nNote: end\n")
    stop, done, cut = su.finish(log, table())
    assert stop == pytest.approx(3.5e-6)
    assert done == pytest.approx(0.8)
    assert cut["time"][-1] == pytest.approx(3e-6)
    assert len(cut["vctrl"]) == len(cut["time"]) == 4


def test_finish_drops_the_sample_at_the_stop(tmp_path):
    stop, _, cut = su.finish(log_file(tmp_path, "stopped 3E-06 1\n"), table())
    assert stop == pytest.approx(3e-6)
    assert cut["time"][-1] == pytest.approx(2e-6)


def test_finish_fails_without_a_stop_line(tmp_path):
    with pytest.raises(BenchError, match="no stop time"):
        su.finish(log_file(tmp_path, "tran simulation interrupted\n"), table())


def test_finish_fails_on_a_garbled_stop_line(tmp_path):
    with pytest.raises(BenchError, match="not a number"):
        su.finish(log_file(tmp_path, "stopped 3.5E-0x6 1\n"), table())


def test_finish_fails_on_two_stop_lines(tmp_path):
    with pytest.raises(BenchError, match="no stop time"):
        su.finish(log_file(tmp_path, "stopped 1e-6 1\nstopped 2e-6 1\n"), table())


# rate change

def test_rate_change_counts_from_the_clk_edge_in_the_strobe(tmp_path):
    log = log_file(tmp_path, "stopped 1.83261E-05 0.72\nrate_change 1.83302E-05 2.12677E-05 0.72 9\n")
    elapsed, code = su.rate_change(log, 1 / 240e6)
    assert elapsed == pytest.approx(21.2677e-6 - 18.3302e-6 - 1 / 240e6)
    assert code == 9


def test_rate_change_without_the_second_lock_fails(tmp_path):
    with pytest.raises(BenchError, match="no lock at quarter rate"):
        su.rate_change(log_file(tmp_path, "rate_change 1.8e-05 2.4e-05 0 3\n"), 4e-9)
    with pytest.raises(BenchError, match="no rate change"):
        su.rate_change(log_file(tmp_path, "stopped 3e-05 0\n"), 4e-9)
    with pytest.raises(BenchError, match="not a number"):
        su.rate_change(log_file(tmp_path, "rate_change $&write_at 2.1e-05 1 3\n"), 4e-9)
    with pytest.raises(BenchError, match="came back"):
        su.rate_change(log_file(tmp_path, "rate_change 1.8e-05 1.7e-05 1 3\n"), 4e-9)


def test_deck_lists_every_bit_of_the_wrapper():
    text = su.DECK.read_text()
    instance = text.split("actrl [")[1].split("controller\n")[0].replace("\n+", " ")
    inputs, outputs = (group.split() for group in instance.split("]")[:2])
    outputs = [node.lstrip("[") for node in outputs]
    assert len(inputs) == 18 and inputs[-1] == "clk" and inputs[-8:-6] == ["read", "we"]
    # CTRL written with rate (bit 5), trim_track and auto_relock set
    assert inputs[:8] == ["zero", "zero", "one", "one", "one", "zero", "zero", "zero"]
    assert len(outputs) == 44 and outputs[:8] == ["rate", "qtrim5", "qtrim4", "qtrim3", "qtrim2", "qtrim1",
                                                  "qtrim0", "xofs4"]
    assert outputs[-1] == "band0"
    assert "rate_change" not in text and "{quarter_step}" in text


def test_only_a_run_to_done_takes_a_rate_change():
    with pytest.raises(BenchError, match="only a run to done"):
        su.run(None, None, "closed", until="closed", rate_change=True)


# codes

def codes(band, code):
    bits = {f"a_band{bit}": np.array([0.0, float((band >> bit) & 1)]) for bit in range(4)}
    bits["code"] = np.array([0.0, code + 0.02])
    return bits


def test_final_codes_keep_the_bit_order():
    assert su.final_codes(codes(3, -10)) == (3, -10)
    assert su.final_codes(codes(12, 7)) == (12, 7)
    assert su.final_codes(codes(12, 7), 0) == (0, 0)


# tuning

def test_curve_recovers_gain_and_bow():
    volts = np.array([0.45, 0.6, 0.75])
    frequencies = 7.84e9 + 220e6 * (volts - 0.6) - 90e6 * (volts - 0.6) ** 2
    gain, bow = su.curve(volts, frequencies, 0.6)
    assert gain == pytest.approx(220e6, rel=1e-6)
    assert bow == pytest.approx(-90e6, rel=1e-6)


def test_curve_keeps_the_sign_of_a_falling_band():
    volts = np.array([0.45, 0.6, 0.75])
    gain, _ = su.curve(volts, 7.84e9 - 440e6 * (volts - 0.6), 0.6)
    assert gain == pytest.approx(-440e6, rel=1e-6)


def test_curve_fails_on_missing_or_garbled_points():
    with pytest.raises(BenchError):
        su.curve([0.45, 0.6], [7.8e9, 7.84e9], 0.6)
    with pytest.raises(BenchError):
        su.curve([0.45, 0.6, 0.6], [7.8e9, 7.84e9, 7.85e9], 0.6)
    with pytest.raises(BenchError):
        su.curve([0.45, 0.6, 0.75], [7.8e9, float("nan"), 7.9e9], 0.6)


def test_reachable_centres_on_the_nearest_band_in_either_order():
    falling = np.array([8.4e9, 8.3e9, 8.2e9, 8.1e9, 8.0e9, 7.9e9, 7.8e9])
    assert su.reachable(falling, 8.19e9, reach=1) == (1, 2, 3)
    assert su.reachable(falling[::-1], 8.19e9, reach=1) == (3, 4, 5)


def test_reachable_stops_at_the_ends():
    centres = np.array([8.4e9, 8.3e9, 8.2e9, 8.1e9])
    assert su.reachable(centres, 8.5e9, reach=2) == (0, 1, 2)
    assert su.reachable(centres, 7.0e9, reach=2) == (1, 2, 3)


def test_reachable_fails_without_centres():
    with pytest.raises(BenchError):
        su.reachable([], 8e9)
    with pytest.raises(BenchError):
        su.reachable([8e9, float("nan")], 8e9)


def test_lock_point_solves_the_band_curve():
    centres = np.array([8.1e9, 7.9e9])
    tuning = su.Tuning(0.6, centres, np.array([2e8, 2e8]), np.zeros(2), (0, 1))
    band, vctrl = su.lock_point(tuning, 7.94e9, 1.2)
    assert band == 1
    assert vctrl == pytest.approx(0.8, abs=0.003)


# deck tables

def test_table_expression_scales_each_value():
    text = su.table_expression("index", [0, 1], [8e9, 7.9e9], 1e9)
    assert text == "pwl(v(index), 0, 8, 1, 7.9)"


def test_table_expression_needs_rising_x():
    with pytest.raises(BenchError):
        su.table_expression("vctrl", [0.2, 0.2, 0.3], [1, 2, 3])
    with pytest.raises(BenchError):
        su.table_expression("vctrl", [0.2], [1])


# start-up cases

def test_shifted_moves_every_centre_by_half_a_step():
    centres = 8.4e9 / 1.01 ** np.arange(4)
    tuning = su.Tuning(0.6, centres, np.full(4, 2e8), np.zeros(4), (1, 2))
    assert su.shifted(tuning, 0.5).centres == pytest.approx(centres * 1.01 ** 0.5, rel=1e-9)
    assert su.shifted(tuning, -0.5).centres == pytest.approx(centres / 1.01 ** 0.5, rel=1e-9)
    assert su.shifted(tuning, 0.5).gains == pytest.approx(tuning.gains)


def test_close_edges_reads_two_times(tmp_path):
    log = log_file(tmp_path, "close 1.28E-05 1.2796E-05\n")
    assert su.close_edges(log) == pytest.approx((12.8e-6, 12.796e-6))


def test_close_edges_fail_when_missing_or_garbled(tmp_path):
    with pytest.raises(BenchError):
        su.close_edges(log_file(tmp_path, "stopped 1e-6 1\n"))
    with pytest.raises(BenchError):
        su.close_edges(log_file(tmp_path, "close 1e-6 x\n"))


def test_fb_offset_counts_from_the_reference_edge_before():
    period = 4e-9
    first = 1e-9
    crossing = first + su.REFERENCE_EDGE / 2
    # fb 0.5 ns before the reference edge at 101 periods: the next one lands 3.5 ns after it
    assert su.fb_offset(crossing + 101 * period - 0.5e-9, period, first, period) == pytest.approx(3.5e-9)
    assert su.fb_offset(crossing + 101 * period + 0.5e-9, period, first, period) == pytest.approx(0.5e-9)
    assert su.fb_offset(crossing + 101 * period + 0.5e-9, 1.01 * period, first, period) == pytest.approx(0.54e-9)


def test_fb_offset_needs_positive_periods():
    with pytest.raises(BenchError):
        su.fb_offset(1e-6, 0.0, 1e-9, 4e-9)


def test_delay_for_moves_fb_later_or_earlier_within_a_period():
    period = 4e-9
    assert su.delay_for(1e-9, 3.8e-9, period, 1.0) == pytest.approx(1.2e-9)
    assert su.delay_for(3.8e-9, 0.2e-9, period, 1.0) == pytest.approx(3.6e-9)
    assert su.delay_for(1e-9, 3.8e-9, period, 2.0) == pytest.approx(0.6e-9)


def test_delay_for_needs_an_offset_inside_the_period():
    with pytest.raises(BenchError):
        su.delay_for(1e-9, 4e-9, 4e-9, 1.0)
    with pytest.raises(BenchError):
        su.delay_for(1e-9, 1e-9, 4e-9, 0.0)


# detector at the close

PERIOD = 4e-9


def test_detector_up_at_the_close_counts_from_its_rise():
    # up rose 3.8 ns before the close at 10 us, fb's edge 0.1 ns after it
    state, error = su.detector_error(PERIOD, 1.0, 0.0, 0.0, 0.0, 10e-6 - 3.8e-9, 10e-6 - 7e-9, 10e-6 + 0.2e-9,
                                     10e-6 + 0.1e-9)
    assert state == "up"
    assert error == pytest.approx(0.975)


def test_detector_down_at_the_close_is_negative():
    state, error = su.detector_error(PERIOD, 0.0, 1.0, 0.0, 0.0, 10e-6 - 7e-9, 10e-6 - 3.8e-9, 10e-6 + 0.1e-9,
                                     10e-6 + 0.2e-9)
    assert state == "down"
    assert error == pytest.approx(-0.975)


def test_detector_idle_takes_the_next_cycle_in_either_order():
    close = 10e-6
    assert su.detector_error(PERIOD, 0.0, 0.0, 0.0, 0.0, close - 1e-9, close - 1e-9, close + 1e-9,
                             close + 1.2e-9) == ("idle", pytest.approx(0.05))
    assert su.detector_error(PERIOD, 0.0, 0.0, 0.0, 0.0, close - 1e-9, close - 1e-9, close + 1.2e-9,
                             close + 1e-9) == ("idle", pytest.approx(-0.05))
    assert su.detector_error(PERIOD, 1.0, 1.0, 0.0, 0.0, close - 1e-9, close - 1e-9, close + 1e-9,
                             close + 1.2e-9)[0] == "reset"


def test_detector_set_for_the_whole_window_fails():
    with pytest.raises(BenchError, match="up was set"):
        su.detector_error(PERIOD, 1.0, 0.0, 1.0, 0.0, 0.0, 0.0, 1e-6, 1e-6)
    with pytest.raises(BenchError, match="dn was set"):
        su.detector_error(PERIOD, 0.0, 1.0, 0.0, 1.0, 0.0, 0.0, 1e-6, 1e-6)


def test_detector_missing_edge_fails():
    with pytest.raises(BenchError, match="missing"):
        su.detector_error(PERIOD, 1.0, 0.0, 0.0, 0.0, 1e-6, 1e-6, float("nan"), 1e-6)


def test_detector_values_read_eight_numbers(tmp_path):
    log = log_file(tmp_path, "close 1e-5 9.99e-6\ndetector 1 0 0 0 9.9962e-06 9.993e-06 1.00002e-05 1.00001e-05\n")
    assert su.detector_values(log) == pytest.approx([1, 0, 0, 0, 9.9962e-6, 9.993e-6, 1.00002e-5, 1.00001e-5])


def test_detector_values_fail_when_truncated_or_garbled(tmp_path):
    with pytest.raises(BenchError, match="no detector"):
        su.detector_values(log_file(tmp_path, "detector 1 0 0 0 9.9962e-06 9.993e-06 1.00002e-05\n"))
    with pytest.raises(BenchError, match="not a number"):
        su.detector_values(log_file(tmp_path, "detector 1 0 0 0 9.9962e-06 9.993e-06 $&up_next 1e-05\n"))


def test_state_codes_keep_the_bit_order():
    table = {f"a_state{bit}": np.array([float((5 >> bit) & 1), float((7 >> bit) & 1)]) for bit in range(4)}
    assert list(su.state_codes(table)) == [5, 7]


# run folder

def header(tmp_path, text, init=True):
    run = tmp_path / "out" / "spec" / "startup" / "slow_fref_mhz_240.0"
    run.mkdir(parents=True, exist_ok=True)
    (run / "header.spice").write_text(text)
    (run / "cells.spice").write_text("* cells\n")
    if init:
        (tmp_path / "out" / "spice").mkdir(exist_ok=True)
        (tmp_path / "out" / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return run


def test_environment_reads_the_corner_from_the_header(tmp_path):
    run = header(tmp_path, "* slow fref_mhz=240\n.lib models mos_ss\n.param vdd=1.14\n.param fref_mhz=240\n")
    environ = su.environment(run, tmp_path / "work")
    assert environ["SIGNOFF_VDD"] == "1.14"
    assert environ["SIGNOFF_FREF_MHZ"] == "240"
    assert environ["SIGNOFF_CORNER"] == "slow"
    assert environ["SIGNOFF_DIR"] == str(tmp_path / "work")
    assert environ["SPICE_USERINIT_DIR"] == str((tmp_path / "out" / "spice").resolve())


def test_environment_fails_without_files_init_or_params(tmp_path):
    with pytest.raises(BenchError, match="header"):
        su.environment(tmp_path, tmp_path)
    with pytest.raises(BenchError, match="spiceinit"):
        su.environment(header(tmp_path / "a", "* slow\n.param vdd=1.14\n.param fref_mhz=240\n", init=False),
                       tmp_path)
    with pytest.raises(BenchError, match="fref_mhz"):
        su.environment(header(tmp_path, "* slow\n.param vdd=1.14\n"), tmp_path)
    with pytest.raises(BenchError, match="not a number"):
        su.environment(header(tmp_path, "* slow\n.param vdd=1.1x\n.param fref_mhz=240\n"), tmp_path)


def test_case_row_reads_retry_and_vctrl_after_the_close():
    time = np.arange(10) * 1e-6
    states = [1, 2, 3, 5, 3, 4, 6, 7, 7, 7]
    table = {"time": time, "vctrl": np.linspace(0.6, 0.2, 10), "code": np.full(10, -3.0),
             "xofs_code": np.full(10, 14.0)}
    table.update({f"a_state{bit}": np.array([float((s >> bit) & 1) for s in states]) for bit in range(4)})
    table.update({f"a_band{bit}": np.full(10, float((9 >> bit) & 1)) for bit in range(4)})
    row = su.case_row("case_x", -0.5, 0.95, 0.951, 9, ("up", 0.97), 10.002e-6, 1.0, 0.0, 2.5e-6, table)
    assert row["retry"] == 1
    assert row["locked"] == 1
    assert row["lock_time_us"] == "10.000"
    assert row["detector_error_period"] == "+0.970"
    assert (row["final_band"], row["trim_code"], row["xofs_code"]) == (9, -3, 14)
    assert row["vctrl_max_v"] == "0.467"
    assert row["vctrl_min_v"] == "0.200"


def test_write_cases_names_its_generator_first(tmp_path):
    class Fixed:
        name = "slow"
        fref = 240e6

    row = {field: "1" for field in su.CASE_FIELDS}
    path = tmp_path / "cases.csv"
    su.write_cases(path, [row], Fixed())
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# make startup-cases")
    assert "slow, 240 MHz" in lines[0]
    assert lines[1].split(",") == su.CASE_FIELDS
    assert len(lines) == 3
