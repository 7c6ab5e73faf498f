"""Command bench flow: dq_ctrl through the PDK's stock OpenROAD flow, and its figures."""

import json
import math
import os
import re
import sys
from pathlib import Path

from dawnquad.deck import ROOT, BenchError
from dawnquad.logic import run

SCRIPT = ROOT / "flow" / "run.sh"
STAGE = Path("ihp-sg13g2") / "dq_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# The corner report is rounded to 0.1 ps.
SLACK_AGREEMENT_NS = 1e-3

ROUTE_VIOLATIONS = "detailedroute__route__drc_errors"
WORST_SETUP = "finish__timing__setup__ws"
WORST_HOLD = "finish__timing__hold__ws"
AREA = "finish__design__instance__area__stdcell"
CELLS = "finish__design__instance__count__stdcell"
FILL_CELLS = "finish__design__instance__count__class:fill_cell"


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite: {text!r}")
    return value


def corner_slacks(text):
    """Worst slack in ns for each (corner, check) of the corner report, each exactly once."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise BenchError(f"corner report: unexpected line {line!r}")
        key = (fields[0], fields[1])
        if key in found:
            raise BenchError(f"corner report: {fields[0]} {fields[1]} given twice")
        found[key] = number(fields[2], f"{fields[0]} {fields[1]} slack")
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise BenchError(f"corner report: no slack for {', '.join(missing)}")
    return found


def corner_power(text):
    """Total power in W of each corner in the finish report's report_power section."""
    found = {}
    corner = None
    for line in text.splitlines():
        heading = re.fullmatch(r"Corner:\s*(\S+)\s*", line)
        if heading:
            corner = heading.group(1)
            continue
        if corner is None or not line.startswith("Total"):
            continue
        fields = line.split()
        if len(fields) != 6 or not re.fullmatch(r"\d+(\.\d+)?%", fields[5]):
            raise BenchError(f"finish report: power total of {corner} unreadable: {line!r}")
        if corner in found:
            raise BenchError(f"finish report: power of {corner} given twice")
        found[corner] = number(fields[4], f"power of {corner}")
        corner = None
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise BenchError(f"finish report: no power for {', '.join(missing)}")
    return found


def metrics(text, names, what):
    """The named numbers of one of the flow's metrics files."""
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise BenchError(f"{what}: not JSON ({error})") from None
    found = {}
    for name in names:
        if name not in data:
            raise BenchError(f"{what}: no {name}")
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, (int, float, str)):
            raise BenchError(f"{what}: {name} is not a number: {value!r}")
        found[name] = number(str(value), f"{what} {name}")
    return found


def count(value, what):
    if value != int(value) or value < 0:
        raise BenchError(f"{what} is not a count: {value}")
    return int(value)


def figures(corners_text, finish_text, final_metrics_text, route_metrics_text):
    """The bench's figures from the texts of the flow's reports."""
    slacks = corner_slacks(corners_text)
    power = corner_power(finish_text)
    final = metrics(final_metrics_text, (WORST_SETUP, WORST_HOLD, AREA, CELLS, FILL_CELLS), "final metrics")
    route = metrics(route_metrics_text, (ROUTE_VIOLATIONS,), "route metrics")

    # The corner report and the flow's own worst slack come from the same
    # session, so the worse corner must give the flow's figure.
    for check, name in (("setup", WORST_SETUP), ("hold", WORST_HOLD)):
        worst = min(slacks[(corner, check)] for corner in CORNERS)
        if abs(worst - final[name]) > SLACK_AGREEMENT_NS:
            raise BenchError(f"worst {check} slack of the corners ({worst:.4f} ns) is not the flow's "
                             f"({final[name]:.4f} ns)")

    found = {"route_violations": count(route[ROUTE_VIOLATIONS], "route violations")}
    for corner in CORNERS:
        for check in CHECKS:
            found[f"{check}_slack_{corner}_ns"] = slacks[(corner, check)]
    found["area_um2"] = final[AREA]
    found["cells"] = count(final[CELLS], "cells")
    found["fill_cells"] = count(final[FILL_CELLS], "fill cells")
    found["power_mw"] = power["fast"] * 1e3
    found["power_slow_mw"] = power["slow"] * 1e3
    return found


def read_text(path):
    try:
        return path.read_text()
    except OSError as error:
        raise BenchError(f"missing report {path}: {error.strerror}") from None


def read_run(folder):
    """The figures of a finished run in FOLDER."""
    reports = folder / "reports" / STAGE
    logs = folder / "logs" / STAGE
    return figures(read_text(reports / "6_corners.rpt"), read_text(reports / "6_finish.rpt"),
                   read_text(logs / "6_report.json"), read_text(logs / "5_2_route.json"))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        run([str(SCRIPT), str(folder)], folder, "flow.log")
        found = read_run(folder)
    except (BenchError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
