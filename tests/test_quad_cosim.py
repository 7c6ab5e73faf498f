import pytest

from dawnquad import quad_cosim as cosim
from dawnquad.deck import BenchError


def word(xofs=16, swap=0, state=6, err_trim=0, ofs=16, short=0, chop=0, trim=0, qtrim=0, rate=0):
    """An output word of dq_ctrl_cosim, most significant bit first."""
    value = (rate << 43) | (qtrim << 37) | (xofs << 32) | (swap << 31) | (state << 27) | (err_trim << 26) \
        | (ofs << 13) | (short << 12) | (chop << 11) | (trim << 4) | 8
    return format(value, "044b")


# monitor log

def test_decode_known_word():
    found = cosim.decode(word(xofs=21, swap=1, state=7, err_trim=1, ofs=9, chop=1, trim=32 | 11))
    assert found["code"] == 11
    assert found["xofs"] == 21
    assert found["swap"] == 1
    assert found["state"] == 7
    assert found["err_trim"] == 1
    assert found["ofs"] == 9
    assert found["chop"] == 1


def test_decode_negative_code_has_the_i_bank():
    assert cosim.decode(word(trim=11))["code"] == -11
    assert cosim.decode(word(trim=32 | 11))["code"] == 11


def test_decode_quarter_rate_runs_on_qtrim():
    found = cosim.decode(word(trim=32 | 11, qtrim=7, rate=1))
    assert (found["code"], found["qcode"], found["rate"], found["running"]) == (11, -7, 1, -7)
    found = cosim.decode(word(trim=32 | 11, qtrim=7, rate=0))
    assert (found["qcode"], found["rate"], found["running"]) == (-7, 0, 11)


def test_decode_unknown_bits_give_none():
    text = word()
    text = text[:34] + "xxxxxx" + text[40:]
    assert cosim.decode(text)["code"] is None
    assert cosim.decode("x" + word()[1:])["running"] is None


def test_read_codes_times_and_order(tmp_path):
    log = tmp_path / "codes.log"
    log.write_text(f"0.000 {word(trim=0)}\n1500.250 {word(trim=32 | 3)}\n")
    changes = cosim.read_codes(log)
    assert [moment for moment, _ in changes] == pytest.approx([0.0, 1.50025e-6])
    assert cosim.decode(changes[1][1])["code"] == 3


@pytest.mark.parametrize("text", [
    "",
    "12.000 101\n",
    f"12.000 {word()[:-1]}\n",
    f"twelve {word()}\n",
    f"12.000 {word()[:-1]}2\n",
])
def test_read_codes_refuses_garbled_or_empty(tmp_path, text):
    log = tmp_path / "codes.log"
    log.write_text(text)
    with pytest.raises(BenchError):
        cosim.read_codes(log)


def test_read_codes_refuses_time_going_back(tmp_path):
    log = tmp_path / "codes.log"
    log.write_text(f"20.000 {word()}\n10.000 {word()}\n")
    with pytest.raises(BenchError, match="rise"):
        cosim.read_codes(log)


def test_read_codes_refuses_missing_file(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        cosim.read_codes(tmp_path / "codes.log")


def test_codes_after_lists_each_change_once():
    decoded = [(0.0, {"code": 0}), (1.0, {"code": -9}), (2.0, {"code": -9}), (3.0, {"code": -10}),
               (4.0, {"code": None})]
    assert cosim.codes_after(decoded, 0.5) == [(1.0, -9), (3.0, -10)]


# sweep

def test_crossing_known_answer():
    # skew 0.25 degree a code, zero at -11.4
    codes = [-13, -12, -11, -10]
    skews = [0.25 * (code + 11.4) for code in codes]
    assert cosim.crossing(codes, skews, -11) == pytest.approx(-11.4)


def test_crossing_nearest_the_final_code():
    codes = [-4, -3, -2, -1, 0, 1, 2]
    skews = [1.0, -1.0, -1.0, -1.0, -1.0, -1.0, 1.0]
    assert cosim.crossing(codes, skews, 1) == pytest.approx(1.5)
    assert cosim.crossing(codes, skews, -4) == pytest.approx(-3.5)


def test_crossing_refuses_a_sweep_that_stays_on_one_side():
    with pytest.raises(BenchError, match="does not cross"):
        cosim.crossing([-2, -1, 0], [0.5, 0.3, 0.1], -1)


def test_crossing_refuses_unsorted_codes():
    with pytest.raises(BenchError):
        cosim.crossing([0, -1], [0.1, -0.1], 0)


@pytest.mark.parametrize("first, second", [(0.10, -0.30), (-0.30, 0.10)])
def test_worst_skew_in_both_orders(first, second):
    assert cosim.worst_skew({(0, -11): first, (1, -11): second}, -11) == pytest.approx(0.30)


def test_worst_skew_refuses_a_missing_state():
    with pytest.raises(BenchError, match="swap 1"):
        cosim.worst_skew({(0, -11): 0.1}, -11)


def test_worst_skew_refuses_nan():
    with pytest.raises(BenchError, match="finite"):
        cosim.worst_skew({(0, -11): 0.1, (1, -11): float("nan")}, -11)


# deck text

def test_analog_removes_every_code_source_and_the_clock():
    corner = cosim.Corner(cosim.FOLDER)
    text = cosim.analog(corner, 4e-6)
    for name in cosim.CODE_NAMES:
        assert f"\nv{name} {name} 0 " not in text
    assert "vclock" not in text
    assert "vharmonic_p harmonic_p vdd sin(0 0.044" in text
    assert f"iqdiv vdd ib_qdiv pwl(0 {cosim.STOPPED_BIAS:g}" in text
    assert "xbias iref ib_cp ib_vco idle_qdiv idle_div2 " in text


def test_controller_instance_vectors():
    text = cosim.controller_instance()
    inputs = text.split("actrl [")[1].split("]")[0].split()
    outputs = text.split("+ [")[1].split("]")[0].split()
    assert len(inputs) == 18 and inputs[-1] == "d_clk" and inputs[-4] == "d_dec"
    assert len(outputs) == 44 and outputs[0] == "d_rate" and outputs[1] == "d_qtrim5"
    assert outputs[7] == "d_xofs4" and outputs[12] == "d_swap" and outputs[-1] == "d_band0"
    # BAND (2) with 0x88 during the write, STATUS (1) while idle
    assert inputs[:8] == ["d_data7", "d_zero", "d_zero", "d_zero", "d_data3", "d_zero", "d_zero", "d_zero"]
    assert inputs[8:12] == ["d_zero", "d_address1", "d_address0", "d_we"]


def test_quarter_rate_writes_ctrl_after_band():
    text = cosim.controller_instance(writes=cosim.WRITES["quarter"])
    inputs = text.split("actrl [")[1].split("]")[0].split()
    assert inputs[:8] == ["d_data7", "d_zero", "d_data5", "d_data4", "d_data3", "d_zero", "d_zero", "d_zero"]
    sources = cosim.register_writes(cosim.WRITES["quarter"])
    levels = {line.split()[0]: line for line in sources.splitlines() if line.startswith("v")}
    assert sorted(levels) == ["vaddress0", "vaddress1", "vdata3", "vdata4", "vdata5", "vdata7", "vwe"]
    # rate and trim_track only in the second write, the override bit only in the first
    assert levels["vdata5"].count(" 1.2") == 2 and levels["vdata7"].count(" 1.2") == 2
    assert levels["vwe"].count(" 1.2") == 4


def test_port_levels_refuse_writes_too_close():
    with pytest.raises(BenchError, match="two apart"):
        cosim.port_levels(((12, 2, 0x88), (13, 0, 0x38)))


def test_search_times_take_the_running_rate():
    decoded = [(0.0, {"state": 3, "rate": 0}), (4e-6, {"state": 6, "rate": 0}), (7e-6, {"state": 7, "rate": 0}),
               (7.01e-6, {"state": 6, "rate": 1}), (10e-6, {"state": 7, "rate": 1})]
    assert cosim.search_times(decoded) == (4e-6, 7e-6)
    assert cosim.search_times(decoded, "quarter") == (7.01e-6, 10e-6)
    with pytest.raises(BenchError, match="rate 1"):
        cosim.search_times(decoded[:3], "quarter")


def test_quarter_rate_deck_wires_rate_and_qtrim_from_the_controller():
    corner = cosim.Corner(cosim.FOLDER)
    text = cosim.analog(corner, 4e-6, "quarter")
    assert "\nvrate rate 0 " not in text and "\nvqtrim5 qtrim5 0 " not in text
    assert "qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 rate ib_div2 vdd vss qpre" in text
    bridges = cosim.code_bridges()
    assert "d_rate" in bridges and " qtrim0 " in bridges


# search decisions from the log

def search_log(codes):
    """Decoded outputs of a search whose decision n applied codes[n], chop toggling at every decision.

    The log stops at the start of the last decision, which is then still running.
    """
    start = 4.5e-6
    period = cosim.DECIDE_CLK * cosim.CLOCK_PERIOD
    decoded = [(start - period, {"state": cosim.STATE_TRIM, "qed_en": 0, "code": 0, "chop": 0, "swap": 0})]
    for n, code in enumerate(codes):
        decoded.append((start + n * period, {"state": cosim.STATE_TRIM, "qed_en": 1, "code": code,
                                             "chop": n & 1, "swap": n >> 1 & 1}))
    return decoded


def test_search_votes_known_answer():
    # states 0 and 1 kept their first bit (up), states 2 and 3 did not
    trials = cosim.search_trials(search_log([0, 0, 0, 0, 16, 16, -16, -16]))
    assert [trial["code"] for trial in trials] == [0, 0, 0, 0, 16, 16, -16, -16]
    assert [trial["state"] for trial in trials] == [0, 1, 2, 3, 0, 1, 2, 3]
    votes = cosim.search_votes(trials)
    assert [vote["up"] for vote in votes] == [1, 1, 0, 0]


def test_search_votes_second_bit():
    votes = cosim.search_votes(cosim.search_trials(search_log([0, 0, 0, 0, -16, -16, -16, -16, -8, -24, -8, -24])))
    assert [vote["up"] for vote in votes] == [0, 0, 0, 0, 1, 0, 1, 0]


def test_search_trials_stop_at_the_last_logged_decision():
    trials = cosim.search_trials(search_log([0, 0, 0, 0, 16]))
    assert len(trials) == 5
    assert [trial["ended"] for trial in trials] == [True, True, True, True, False]
    assert len(cosim.search_trials(search_log([0, 0, 0, 0]))) == 4


def test_search_trials_refuse_a_log_without_the_search():
    with pytest.raises(BenchError, match="never started"):
        cosim.search_trials([(0.0, {"state": 3, "qed_en": 0, "code": 0, "chop": 0, "swap": 0})])


# record

def test_record_keeps_one_header_and_empty_columns(tmp_path):
    path = tmp_path / "runs" / "quad_cosim.csv"
    cosim.record(path, {"corner": "typ", "status": "ended", "code_final": -11})
    cosim.record(path, {"corner": "typ", "status": "stopped: deadline"})
    lines = path.read_text().splitlines()
    assert lines[0].split(",") == cosim.COLUMNS
    assert len(lines) == 3
    assert lines[2].split(",")[cosim.COLUMNS.index("code_final")] == ""


def test_record_refuses_an_unknown_column(tmp_path):
    with pytest.raises(BenchError, match="no column"):
        cosim.record(tmp_path / "quad_cosim.csv", {"colour": "blue"})


def test_record_refuses_a_file_with_other_columns(tmp_path):
    path = tmp_path / "quad_cosim.csv"
    path.write_text("a,b\n1,2\n")
    with pytest.raises(BenchError, match="other columns"):
        cosim.record(path, {"corner": "typ"})
