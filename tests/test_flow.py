import json

import pytest

from dawnquad.deck import BenchError
from dawnquad.flow import STAGE, corner_power, corner_slacks, figures, metrics, read_run

CORNERS_REPORT = """slow setup 0.2150
slow hold 0.3051
fast setup 1.8955
fast hold 0.0976
"""

FINISH_REPORT = """==========================================================================
finish report_power
--------------------------------------------------------------------------
Corner: slow
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             1.77e-03   3.82e-05   6.07e-07   1.80e-03  49.3%
Clock                  1.17e-03   4.43e-04   4.92e-07   1.61e-03  44.1%
----------------------------------------------------------------
Total                  3.05e-03   6.12e-04   2.53e-06   3.66e-03 100.0%
                          83.2%      16.7%       0.1%
Corner: fast
Group                  Internal  Switching    Leakage      Total
                          Power      Power      Power      Power (Watts)
----------------------------------------------------------------
Sequential             2.64e-03   5.71e-05   3.19e-07   2.70e-03  47.9%
----------------------------------------------------------------
Total                  4.72e-03   9.16e-04   1.50e-06   5.64e-03 100.0%
                          83.7%      16.2%       0.0%
"""

FINAL_METRICS = {
    "finish__timing__setup__ws": 0.215,
    "finish__timing__hold__ws": 0.0976,
    "finish__design__instance__area__stdcell": 42262.8,
    "finish__design__instance__count__stdcell": 3017,
    "finish__design__instance__count__class:fill_cell": 14339,
}

ROUTE_METRICS = {"detailedroute__route__drc_errors__iter:0": 1006, "detailedroute__route__drc_errors": 0}


def swap_corners(text):
    return text.replace("slow", "corner_a").replace("fast", "slow").replace("corner_a", "fast")


def read(corners=CORNERS_REPORT, finish=FINISH_REPORT, final=None, route=None):
    return figures(corners, finish, json.dumps(FINAL_METRICS if final is None else final),
                   json.dumps(ROUTE_METRICS if route is None else route))


def test_known_answer():
    found = read()
    assert found == {
        "route_violations": 0,
        "setup_slack_slow_ns": 0.215,
        "hold_slack_slow_ns": 0.3051,
        "setup_slack_fast_ns": 1.8955,
        "hold_slack_fast_ns": 0.0976,
        "area_um2": 42262.8,
        "cells": 3017,
        "fill_cells": 14339,
        "power_mw": pytest.approx(5.64),
        "power_slow_mw": pytest.approx(3.66),
    }


def test_corner_slacks_follow_their_corner_in_both_orders():
    found = corner_slacks(CORNERS_REPORT)
    swapped = corner_slacks(swap_corners(CORNERS_REPORT))
    assert found[("slow", "setup")] == swapped[("fast", "setup")] == 0.215
    assert found[("fast", "hold")] == swapped[("slow", "hold")] == 0.0976
    reordered = corner_slacks("".join(reversed(CORNERS_REPORT.splitlines(keepends=True))))
    assert reordered == found


def test_power_follows_its_corner_in_both_orders():
    assert corner_power(FINISH_REPORT) == {"slow": 3.66e-3, "fast": 5.64e-3}
    assert corner_power(swap_corners(FINISH_REPORT)) == {"fast": 3.66e-3, "slow": 5.64e-3}


def test_worst_slack_must_be_the_flows():
    # the fast corner's setup slack given as the flow's worst catches a
    # report from another run or with its corners crossed
    with pytest.raises(BenchError, match="worst setup"):
        read(final=dict(FINAL_METRICS, **{"finish__timing__setup__ws": 1.8955}))
    with pytest.raises(BenchError, match="worst hold"):
        read(final=dict(FINAL_METRICS, **{"finish__timing__hold__ws": 0.3051}))


def test_negative_slack_is_read_as_negative():
    report = CORNERS_REPORT.replace("slow setup 0.2150", "slow setup -1.4112")
    found = read(corners=report, final=dict(FINAL_METRICS, **{"finish__timing__setup__ws": -1.41117}))
    assert found["setup_slack_slow_ns"] == -1.4112


def test_missing_corner_slack_fails():
    with pytest.raises(BenchError, match="fast hold"):
        corner_slacks(CORNERS_REPORT.replace("fast hold 0.0976\n", ""))


def test_repeated_corner_slack_fails():
    with pytest.raises(BenchError, match="twice"):
        corner_slacks(CORNERS_REPORT + "slow setup 0.1\n")


def test_garbled_slack_fails():
    with pytest.raises(BenchError, match="not a number"):
        corner_slacks(CORNERS_REPORT.replace("0.3051", "0.30x1"))
    with pytest.raises(BenchError, match="not finite"):
        corner_slacks(CORNERS_REPORT.replace("0.3051", "nan"))


def test_unknown_corner_line_fails():
    with pytest.raises(BenchError, match="unexpected line"):
        corner_slacks(CORNERS_REPORT + "typ setup 0.5\n")


def test_truncated_finish_report_fails():
    truncated = FINISH_REPORT[:FINISH_REPORT.index("Corner: fast")]
    with pytest.raises(BenchError, match="no power for fast"):
        corner_power(truncated)


def test_garbled_power_fails():
    with pytest.raises(BenchError, match="unreadable"):
        corner_power(FINISH_REPORT.replace("5.64e-03 100.0%", "5.64e-03"))
    with pytest.raises(BenchError, match="not a number"):
        corner_power(FINISH_REPORT.replace("5.64e-03 100.0%", "5.6.4e-03 100.0%"))


def test_missing_metric_fails():
    final = {name: value for name, value in FINAL_METRICS.items() if "area" not in name}
    with pytest.raises(BenchError, match="area"):
        read(final=final)
    with pytest.raises(BenchError, match="drc_errors"):
        read(route={"detailedroute__route__drc_errors__iter:0": 1006})


def test_garbled_metrics_fail():
    with pytest.raises(BenchError, match="not JSON"):
        metrics('{"finish__timing__setup__ws": 0.2', ("finish__timing__setup__ws",), "final metrics")
    with pytest.raises(BenchError, match="not a number"):
        read(route={"detailedroute__route__drc_errors": "ERR"})
    with pytest.raises(BenchError, match="not a count"):
        read(route={"detailedroute__route__drc_errors": 2.5})


def test_route_violations_are_counted():
    assert read(route={"detailedroute__route__drc_errors": 4})["route_violations"] == 4


def test_missing_report_fails(tmp_path):
    reports = tmp_path / "reports" / STAGE
    logs = tmp_path / "logs" / STAGE
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text(CORNERS_REPORT)
    (logs / "6_report.json").write_text(json.dumps(FINAL_METRICS))
    (logs / "5_2_route.json").write_text(json.dumps(ROUTE_METRICS))
    with pytest.raises(BenchError, match="6_finish.rpt"):
        read_run(tmp_path)
    (reports / "6_finish.rpt").write_text(FINISH_REPORT)
    assert read_run(tmp_path)["setup_slack_slow_ns"] == 0.215
