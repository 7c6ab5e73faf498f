import json

import pytest

from dawnquad import crossings

SLOW_COLD = dict(name="slow_cold", process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs")

OUTPUT = """\
duty slow_cold mismatch: min_pct=49.433..49.639(sigma 0.146), max_pct=49.579..49.894(sigma 0.223), swing_mvppd=777.4..782.1(sigma 3.32)
row duty_low, met on the schematic: 49.433 % (at least 48) at slow_cold sample 1; 2 values from 49.433 to 49.639
row output_swing, missed on the schematic: 577.4 mVppd (at least 600) at slow_cold sample 2; 2 values from 577.4 to 612.1, 1 outside
row vco_band_overlap, met: 41.5 % of step (at least 30) at slow_cold
row quad_error_untrimmed, measured on the schematic: 1.2 deg (no limit) at slow_cold sample 1; 2 values from 0.9 to 1.2
row loop_bandwidth, missed: 3.41 MHz (at least 2.7, at most 3.3) at slow_cold fref_mhz=245
row qdiv_trim_monotonic, met: 0 pairs (at most 0) at slow_cold
Not a sign-off. Schematic of div2, div8, qed, obuf; runs in build/work_crossings/try_duty/spec
"""

FAILED = """\
dead_zone slow_cold fref_mhz=245: the command of bench dead_zone exited with 1: bench failed: y does not cross zero; see a.log
row dead_zone, not measured: 1 of 1 runs gave no value: at slow_cold fref_mhz=245, the command of bench dead_zone exited with 1: bench failed: y does not cross zero; see a.log
Not a sign-off. Schematic of ref_in, pfd, cp, vmon, lpf and 3 more; runs in build/x/spec
"""

HEADER = """\
* slow_cold sample 1
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ss_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_wcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_wcs_mismatch
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_wcs_mismatch
.option seed=1 rshunt=1e9
.temp -40
.param vdd=1.14
"""


# signoff sim's row lines

def test_parse_reads_each_row():
    rows = {row["row"]: row for row in crossings.parse(OUTPUT)}
    assert rows["duty_low"] == dict(row="duty_low", status="met", value="49.433", unit="%", limit="at least 48",
                                    where="slow_cold sample 1", note="")
    assert rows["output_swing"]["status"] == "missed"
    assert rows["output_swing"]["value"] == "577.4"
    assert rows["output_swing"]["where"] == "slow_cold sample 2"
    assert rows["vco_band_overlap"]["unit"] == "% of step"
    assert rows["quad_error_untrimmed"]["status"] == "reported"
    assert rows["quad_error_untrimmed"]["limit"] == "no limit"
    assert rows["loop_bandwidth"]["limit"] == "at least 2.7, at most 3.3"
    assert rows["loop_bandwidth"]["where"] == "slow_cold fref_mhz=245"
    assert rows["qdiv_trim_monotonic"]["value"] == "0"


def test_parse_keeps_a_failed_row_as_failed():
    [row] = crossings.parse(FAILED)
    assert row["status"] == "failed"
    assert row["value"] == "none"
    assert "exited with 1" in row["note"]
    assert crossings.failures(FAILED) == [FAILED.splitlines()[0]]


def test_parse_refuses_truncated_output():
    cut = "\n".join(OUTPUT.splitlines()[:3])
    with pytest.raises(crossings.CrossingsError, match="ended early"):
        crossings.parse(cut)
    with pytest.raises(crossings.CrossingsError):
        crossings.parse("")


def test_parse_refuses_garbled_rows():
    garbled = OUTPUT.replace("row duty_low, met on the schematic: 49.433 %", "row duty_low, met on the schematic: 49.4#3 %")
    with pytest.raises(crossings.CrossingsError, match="not a number"):
        crossings.parse(garbled)
    with pytest.raises(crossings.CrossingsError, match="unread row line"):
        crossings.parse(OUTPUT.replace("row duty_low, met", "row duty_low met"))
    with pytest.raises(crossings.CrossingsError, match="unread result"):
        crossings.parse(OUTPUT.replace("(at least 48) at slow_cold sample 1", "at least 48"))


def test_parse_refuses_output_without_rows():
    with pytest.raises(crossings.CrossingsError, match="no row"):
        crossings.parse("SIGNOFF ERROR: there is no corner nokit\nNot a sign-off.\n")


# headers against their crossing

def test_header_of_the_crossing_passes():
    assert crossings.header_faults(HEADER, SLOW_COLD) == []


def test_header_with_other_passives_or_temperature_fails():
    fast_passives = HEADER.replace("res_wcs", "res_bcs").replace("cap_wcs", "cap_bcs")
    assert crossings.header_faults(fast_passives, SLOW_COLD) == ["no res_wcs", "no cap_wcs"]
    hot = HEADER.replace(".temp -40", ".temp 125")
    assert crossings.header_faults(hot, SLOW_COLD) == ["temp 125, not -40"]
    assert crossings.header_faults(HEADER.replace("mos_ss", "mos_ff"), SLOW_COLD) == ["no mos_ss"]


def test_header_takes_the_last_supply():
    deck = ".param vdd=1.14\n" + HEADER.replace(".param vdd=1.14", ".param vdd=1.26")
    assert crossings.header_faults(deck, SLOW_COLD) == ["vdd 1.26, not 1.14"]
    deck = ".param vdd=1.26\n" + HEADER
    assert crossings.header_faults(deck, SLOW_COLD) == []
    assert crossings.header_faults(HEADER.replace(".param vdd=1.14\n", ""), SLOW_COLD) == ["no vdd"]


def test_check_headers_needs_run_folders(tmp_path):
    assert crossings.check_headers(tmp_path, SLOW_COLD) == "no run folder"
    run = tmp_path / "spec" / "vco" / "slow_cold"
    run.mkdir(parents=True)
    assert "neither header.spice nor run.sp" in crossings.check_headers(tmp_path, SLOW_COLD)
    (run / "run.sp").write_text(HEADER)
    assert crossings.check_headers(tmp_path, SLOW_COLD) == ""


# the record

def write_call(folder, text, exit_code=0, header=""):
    folder.mkdir(parents=True)
    (folder / "sim.log").write_text(text)
    (folder / "call.json").write_text(json.dumps(dict(bench="duty", crossing="slow_cold", samples=2, exit=exit_code,
                                                      cpu_s=18.4, header=header)))


KNOWN = {"duty_low": ("duty", "at least 48"), "output_swing": ("duty", "at least 600"),
         "dead_zone": ("dead_zone", "at least 0.5"), "quad_error_stretch": ("quad", "at most 1 (stretch)")}


def test_gather_one_keeps_figures_and_cpu(tmp_path):
    write_call(tmp_path / "run", OUTPUT)
    lines = crossings.gather_one(tmp_path / "run", KNOWN)
    assert len(lines) == 6
    assert lines[0]["bench"] == "duty" and lines[0]["runs"] == 2 and lines[0]["cpu_s"] == 18.4
    assert lines[0]["status"] == "met"


def test_gather_one_gives_a_failed_row_its_limit(tmp_path):
    write_call(tmp_path / "run", FAILED)
    [line] = crossings.gather_one(tmp_path / "run", KNOWN)
    assert line["limit"] == "at least 0.5"
    assert "y does not cross zero" in line["note"]


def test_gather_one_records_a_crash_for_each_row_of_the_bench(tmp_path):
    write_call(tmp_path / "run", "Traceback (most recent call last):\n", exit_code=2)
    lines = crossings.gather_one(tmp_path / "run", KNOWN)
    assert [line["row"] for line in lines] == ["duty_low", "output_swing"]
    assert {line["status"] for line in lines} == {"error"}
    assert {line["value"] for line in lines} == {"none"}
    assert "exit 2" in lines[0]["note"]
    [line] = crossings.gather_one(tmp_path / "run", {})
    assert line["row"] == "none" and line["status"] == "error"


def test_gather_one_marks_a_wrong_header(tmp_path):
    write_call(tmp_path / "run", OUTPUT, header="slow_cold_sample_1: no res_wcs")
    lines = crossings.gather_one(tmp_path / "run", KNOWN)
    assert all(line["status"] == "error" for line in lines)
    assert "no res_wcs" in lines[0]["note"]


def test_gather_lists_what_never_ran(tmp_path):
    config = tmp_path / "crossings.toml"
    config.write_text('[[corner]]\nname = "slow_cold"\nprocess = "ss"\nvdd = 1.14\ntemp = -40\n')
    lines = crossings.gather(tmp_path / "runs", tmp_path / "crossings.csv", config)
    assert len(lines) == len(crossings.places(config)) == len(crossings.BENCHES) - 1
    assert {line["status"] for line in lines} == {"error"}
    assert (tmp_path / "crossings.csv").read_text().startswith(",".join(crossings.FIELDS))


def test_crossings_of_the_configuration():
    names = [corner["name"] for corner in crossings.crossings()]
    assert names == ["slow_cold", "fast_hot_low", "slow_fast_passives", "fast_slow_passives"]


def test_extra_figures_are_read_from_each_run(tmp_path):
    for sample, text in ((1, "code = -3\nerr_trim = 1\nstate_code_worst = 46.703\n"), (2, "code = 0\nerr_trim = 0\n")):
        run = tmp_path / "spec" / "quad" / f"slow_cold_sample_{sample}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(text)
    lines = crossings.extra_figures(tmp_path, "quad")
    found = {(line["where"], line["row"]): (line["status"], line["value"]) for line in lines}
    assert found[("slow_cold_sample_1", "quad.err_trim")] == ("flagged", "1")
    assert found[("slow_cold_sample_1", "quad.state_code_worst")] == ("reported", "46.703")
    assert found[("slow_cold_sample_2", "quad.err_trim")] == ("reported", "0")
    assert found[("slow_cold_sample_2", "quad.state_code_worst")] == ("failed", "none")
    assert crossings.extra_figures(tmp_path, "duty") == []


def test_rows_follow_the_includes():
    known = crossings.rows()
    assert known["dead_zone"] == ("dead_zone", "at least 0.5")
    assert known["quad_error_stretch"] == ("quad", "at most 1 (stretch)")
    assert known["lock_typ_ratio"] == ("loop", "at least 31.99, at most 32.01")


def test_configuration_without_corners_fails(tmp_path):
    config = tmp_path / "empty.toml"
    config.write_text('include = "signoff/dawnquad.toml"\n')
    with pytest.raises(crossings.CrossingsError):
        crossings.crossings(config)
