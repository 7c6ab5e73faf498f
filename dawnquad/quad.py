"""Quadrature error before and after the trim that dq_ctrl picks: the quad bench."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from dawnquad import quadrature as qd
from dawnquad import waveform as wf
from dawnquad.deck import CONTROL, ROOT, BenchError
from dawnquad.logic import TB, run as build_step, sources

# The lanes start at obuf's common mode at both rates, so that qed's input
# coupling (a corner of about 3 ns) holds no difference at the start. At 16
# settling cycles the skew then lies within 0.005 degree, and the XOR
# average within 0.26 to 0.68 mV, of a run settled for 48 from the same
# start (typ and slow, samples 1 and 2). From the latches' static state the
# averages lay up to 2.3 mV off, and the skews within 0.0045 degree.
SETTLE = 16
MEASURED = 8
# At quarter rate, with the lanes started at their common mode, 7 settling
# cycles left the skew within 0.007 degree and the XOR average within
# 0.17 mV (0.04 degree at 4.5 mV a degree) of a run settled for 48 (typ,
# samples 1 and 2). Half rate at 16 came within 0.17 mV at 3.9 mV a degree
# on sample 1, and a quarter-rate run is then 4 % shorter than a half-rate
# one.
QUARTER_SETTLE = 7
QUARTER_MEASURED = 4
CYCLES = {"half": (SETTLE, MEASURED), "quarter": (QUARTER_SETTLE, QUARTER_MEASURED)}
# Each run ends half a lane cycle past its measured cycles. The edge skews
# pair the last I edge with the Q edge a quarter cycle after it, and nothing
# else reads past the window.
TAIL = 0.5

CODES = (-16, 0, 16)
SWAPS = (0, 1)
XOFS_MIDDLE = 16
XOFS_ENDS = (0, 31)

# Comparator searches, on qed and bias alone with the lanes at rest. The test level
# goes in at the XOR's outputs through 1 Ohm, so the comparator sees it
# through the real filter and preamplifier.
# Each level of a search is held for WAITS[k] clk cycles and only the last
# decision counts. The filter's slow pole is 13 ns, and the waits leave under
# 0.2 mV of each step. The search starts at -RANGE and then +RANGE, and while
# every decision has gone one way it doubles the level on the side that the
# comparator's known sense points to, then halves the bracket. The first
# reads only tell a side, so they are held for less.
#
# Each new level ramps in over RAMP.
RANGE = 10e-3
WAITS = (3, 4, 8, 8, 7, 7, 6, 6, 5, 5, 4, 4)
FIRST_FALL = 2e-9
READ_DELAY = 3.5e-9
SAMPLE_AHEAD = 0.1e-9
RAMP = 0.5e-9

# A decision taken with the level within microvolts of the threshold
# regenerates late in the evaluation phase. At a 0.2 ns step ceiling trap put
# that regeneration into one step and then failed every smaller step, so the
# comparator runs take a 50 ps ceiling.
COMPARATOR_STEP = 50e-12

# one pole of the detector's average (10 kOhm and 500 fF), for the plant
POLE = 5e-9

# tracker runs of 4 x 4 decisions that the harness lets pass after the search
TRACK_RUNS = 8

VECTORS = "far_i_p far_i_n far_q_p far_q_n xqed.xor_p xqed.xor_n"
COMPARATOR_VECTORS = "xqed.xor_p xqed.xor_n clk dec"
COMPARATOR_COLUMNS = ["time", "xor", "v(dec)", "v(clk)"]
CLOCK_COLUMNS = ["time", "far_i", "far_q", "xor"]


def label(code):
    return f"m{-code}" if code < 0 else f"p{code}" if code > 0 else "0"


def run_name(swap, code, xofs=XOFS_MIDDLE):
    name = f"xor_s{swap}_{label(code)}"
    return name if xofs == XOFS_MIDDLE else f"{name}_x{xofs}"


def injection(common):
    """Test level sources at the XOR's outputs around a common mode."""
    return (f"vinject_common inject_common 0 {common:.9g}\n"
            "vinject_p inject_p inject_common pwl(0 0 1 0)\nvinject_n inject_n inject_common pwl(0 0 1 0)\n"
            "rinject_p inject_p xqed.xor_p 1\nrinject_n inject_n xqed.xor_n 1\n")


def hold_level(volts, side="p"):
    return f"alter @vinject_{side}[pwl] = [ 0 {volts:g} 1 {volts:g} ]"


def read_time(corner, cycle):
    """When the decision of a clk cycle, counted from 0, is read: 3.5 ns after clk fell."""
    return FIRST_FALL + READ_DELAY + cycle * corner.clock_period


# A breakpoint set before a run is dropped when an earlier run ended later,
# so each run starts paused after two time points and sets its first read
# then.
def comparator_start(corner, cycles, first_read):
    stop = read_time(corner, cycles - 1) + 0.2e-9
    return (f"stop after 2\ntran 20p {stop:g} 0 {COMPARATOR_STEP:g}\ndelete all\n"
            f"stop when time > {read_time(corner, first_read):g}\nresume\n")


def write_comparator(name):
    return ("let xor = v(xqed.xor_p) - v(xqed.xor_n)\n"
            f"wrdata {name}.txt xor v(dec) v(clk)\n")


def shorted_run(corner, name):
    """One decision at each ofs code with the comparator inputs shorted, the code moved after each read."""
    vdd = corner.vdd
    lines = ["alter vchop dc = 0", f"alter vshort dc = {vdd:g}", hold_level(0.0), hold_level(0.0, "n"),
             qd.set_codes(vdd, qd.ofs_levels(0)).rstrip(), comparator_start(corner, 32, 0).rstrip()]
    for code in range(1, 32):
        lines += ["delete all", qd.set_codes(vdd, qd.ofs_levels(code)).rstrip(),
                  f"stop when time > {read_time(corner, code):g}", "resume"]
    lines += ["delete all", "resume", "alter vshort dc = 0", write_comparator(name).rstrip()]
    return "\n".join(lines) + "\n"


def shorted_decisions(corner, name):
    """The decision at each ofs code of a shorted-input run."""
    table = wf.read_table(corner.folder / f"{name}.txt", COMPARATOR_COLUMNS)
    return decisions(corner, table, range(32))[1]


def sense(chop):
    """The side of the threshold on which dec is high: above with chop low, below with it high."""
    return -1 if chop else 1


def threshold_run(corner, name, chop):
    """Search of the test level at which the decision flips: widen until bracketed, then halve.

    bracketed is 0 while every decision has gone the way of the first, and
    up says on which side the threshold then lies. lower and upper hold the
    bracket, low_high the decision at its lower end.
    """
    vdd = corner.vdd
    reads = np.cumsum(WAITS) - 1
    up_when = 1 if chop else 0
    lines = [f"alter vchop dc = {vdd * chop:g}", hold_level(-RANGE / 2), hold_level(RANGE / 2, "n"),
             comparator_start(corner, int(reads[-1]) + 1, int(reads[0])).rstrip()]
    for step in range(len(reads)):
        lines += ["delete all", f"let high = v(dec)[length(v(dec)) - 1] gt {vdd / 2:g}"]
        if step == len(reads) - 1:
            lines.append("resume")
            break
        if step == 0:
            # a low first decision with chop low puts the threshold above -RANGE
            lines += ["let first = high", "let bracketed = 0", f"let new_p = {-RANGE / 2:g}",
                      f"if first eq {up_when}", "let up = 1", f"let lower = {-RANGE:g}", f"let level = {RANGE:g}",
                      "else", "let up = 0", f"let upper = {-RANGE:g}", f"let level = {-2 * RANGE:g}", "end"]
        else:
            lines += ["if bracketed eq 1",
                      "if high eq low_high", "let lower = level", "else", "let upper = level", "end",
                      "let level = (lower + upper) / 2",
                      "else",
                      "if high eq first",
                      "if up eq 1", "let lower = level", "else", "let upper = level", "end",
                      "let level = 2 * level",
                      "else",
                      "let bracketed = 1",
                      "if up eq 1", "let upper = level", "let low_high = first",
                      "else", "let lower = level", "let low_high = high", "end",
                      "let level = (lower + upper) / 2",
                      "end",
                      "end"]
        lines += ["let old_p = new_p", "let old_n = -old_p", "let new_p = level / 2", "let new_n = -new_p",
                  "let ramp_start = time[length(time) - 1]", f"let ramp_stop = ramp_start + {RAMP:g}",
                  "alter @vinject_p[pwl] = [ 0 $&old_p $&ramp_start $&old_p $&ramp_stop $&new_p 1 $&new_p ]",
                  "alter @vinject_n[pwl] = [ 0 $&old_n $&ramp_start $&old_n $&ramp_stop $&new_n 1 $&new_n ]",
                  f"stop when time > {read_time(corner, int(reads[step + 1])):g}", "resume"]
    return "\n".join(lines) + "\n" + write_comparator(name)


def decisions(corner, table, cycles):
    """Test level and decision of the given clk cycles: the level just before clk falls, dec before its read."""
    time = table["time"]
    falls = wf.crossings(time, table["v(clk)"], corner.vdd / 2, "fall")
    if len(falls) != cycles[-1] + 1:
        raise BenchError(f"{cycles[-1] + 1} comparator cycles expected, clk fell {len(falls)} times")
    falls = falls[list(cycles)]
    levels = np.interp(falls - SAMPLE_AHEAD, time, table["xor"])
    highs = np.interp(falls + READ_DELAY - 0.2e-9, time, table["v(dec)"]) > corner.vdd / 2
    return levels, highs


def threshold(corner, table, chop):
    """Threshold, sense and dither of one search; fails when the search never bracketed or the sense is wrong."""
    levels, highs = decisions(corner, table, np.cumsum(WAITS) - 1)
    if np.all(highs) or not np.any(highs):
        raise BenchError(f"the comparator's threshold with chop {chop} lies beyond the levels searched, "
                         f"{levels.min() * 1e3:.1f} to {levels.max() * 1e3:.1f} mV: every decision was "
                         f"{'high' if highs[0] else 'low'}")
    found = wf.decision_threshold(levels, highs)
    if found[1] != sense(chop):
        raise BenchError(f"dec with chop {chop} is high {'above' if found[1] > 0 else 'below'} its threshold, "
                         f"the other way from the comparator's sense")
    return found


def code_at(codes, averages, level):
    """Code at which the piecewise straight XOR average reaches a level, the end segments extended."""
    codes = np.asarray(codes, dtype=float)
    averages = np.asarray(averages, dtype=float)
    slopes = np.diff(averages) / np.diff(codes)
    if np.any(slopes == 0) or not (np.all(slopes > 0) or np.all(slopes < 0)):
        raise BenchError("the XOR average does not move one way with the code")
    for k, slope in enumerate(slopes):
        found = codes[k] + (level - averages[k]) / slope
        if found <= codes[k + 1] or k == len(slopes) - 1:
            if found >= codes[k] or k == 0:
                return float(found)
    raise BenchError("no code reaches the level")


def average_at(codes, averages, code):
    """The plant's XOR average at a code, as the harness takes it."""
    k = int(np.clip(np.searchsorted(codes, code), 1, len(codes) - 1))
    slope = (averages[k] - averages[k - 1]) / (codes[k] - codes[k - 1])
    return averages[k - 1] + slope * (code - codes[k - 1])


def detector_offsets(skews, averages, swapped, straight_threshold, swapped_threshold):
    """The detector's offsets at the XOR's output and the null code of each swap state.

    skews and averages are the lane skew and the XOR average (swap low) at
    each of CODES, swapped the averages with the input swap high. The slope
    is the XOR average's change a degree of lane skew. The lane offset is the
    XOR average at code 0 less what the lane skew there gives through the
    slope, and the swap offset is the part of the average that the input
    swap leaves in place, the mean of the two states at code 0. The mean of
    the comparator's thresholds is where a search with the comparator's swap
    alone lands. State k (chop = k & 1, swap = k >> 1) is null at the code
    where its input-swap state's average meets its chop state's threshold.
    """
    skews, averages, swapped = (np.asarray(values, dtype=float) for values in (skews, averages, swapped))
    for values in (skews, averages, swapped):
        if values.shape != (len(CODES),):
            raise BenchError(f"{len(CODES)} skews and averages expected in each state")
        if not np.all(np.isfinite(values)):
            raise BenchError("a skew or an average is not finite")
    if skews[-1] == skews[0]:
        raise BenchError("the lane skew does not move with the code")
    slope = (averages[-1] - averages[0]) / (skews[-1] - skews[0])
    if slope == 0:
        raise BenchError("the XOR average does not move with the lane skew")
    middle = CODES.index(0)
    thresholds = (straight_threshold, swapped_threshold)
    states = [code_at(CODES, (averages, swapped)[k >> 1], thresholds[k & 1]) for k in range(4)]
    return {
        "slope": slope,
        "lane_offset": averages[middle] - slope * skews[middle],
        "swap_offset": 0.5 * (averages[middle] + swapped[middle]),
        "threshold_mean": 0.5 * (straight_threshold + swapped_threshold),
        "states": states,
        "null": float(np.mean(states)),
    }


def comparator_offset(straight, swapped, slope):
    """The comparator's own offset, half of the straight less the swapped threshold: in volts at the XOR's output
    and in degrees through the XOR's slope."""
    if not np.all(np.isfinite([straight, swapped, slope])):
        raise BenchError("a threshold or the XOR slope is not finite")
    if slope == 0:
        raise BenchError("the XOR slope is zero")
    offset = 0.5 * (straight - swapped)
    return offset, offset / slope


def largest(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) == 0 or not np.all(np.isfinite(values)):
        raise BenchError("need one or more finite values to pick the largest from")
    return float(values[np.argmax(np.abs(values))])


def clock_body(corner, divider, runs, rate="half", coupling=None):
    """The whole circuit with every code at its start value and the runs, each set by alter."""
    body = (qd.circuit(corner, divider=divider, rate=rate, coupling=coupling, level_lanes=True) + CONTROL
            + f"save {VECTORS}\n")
    return body + "destroy all\n".join(runs) + ".endc"


def detector_body(corner, common, runs):
    """qed and bias alone with the test level connected around the detector's common mode, and the runs."""
    body = (qd.detector_circuit(corner) + injection(common) + CONTROL
            + f"save {COMPARATOR_VECTORS}\n")
    return body + "destroy all\n".join(runs) + ".endc"


def clock_run(vdd, name, code, swap, xofs, ofs=16, vectors=("far_i", "far_q", "xor"), rate="half"):
    """One run with the code on the rate's own trim bank."""
    settle, measured = CYCLES[rate]
    codes = {**qd.rate_levels(code, rate), **qd.ofs_levels(ofs), **qd.xofs_levels(xofs), "swap": swap}
    return qd.set_codes(vdd, codes) + qd.transient(name, settle + measured + TAIL, list(vectors), rate)


def clock_fit(corner, divider, rate="half", coupling=None):
    """Lane clocks and XOR average at CODES in both input-swap states and at the ends of xofs, and the XOR's
    common mode."""
    vdd = corner.vdd
    settle, measured = CYCLES[rate]
    runs = [clock_run(vdd, run_name(swap, code), code, swap, XOFS_MIDDLE, rate=rate)
            for swap in SWAPS for code in CODES]
    runs += [clock_run(vdd, run_name(0, 0, xofs), 0, 0, xofs, rate=rate) for xofs in XOFS_ENDS]
    runs[CODES.index(0)] = (clock_run(vdd, run_name(0, 0), 0, 0, XOFS_MIDDLE,
                                      vectors=("far_i", "far_q", "xor", "common"), rate=rate)
                            + "let common = mean(common)\nset common = \"$&common\"\necho common_mode = $common\n")
    # ngspice's deck and log take the name of the last run's table
    last = run_name(0, 0, XOFS_ENDS[-1])
    corner.run(last, clock_body(corner, divider, runs, rate, coupling), CLOCK_COLUMNS)

    tables = {(swap, code): wf.read_table(corner.folder / f"{run_name(swap, code)}.txt", CLOCK_COLUMNS)
              for swap in SWAPS for code in CODES}
    ends = [wf.read_table(corner.folder / f"{run_name(0, 0, xofs)}.txt", CLOCK_COLUMNS) for xofs in XOFS_ENDS]
    found = re.findall(r"(?m)^common_mode = (\S+)$", (corner.folder / f"{last}.log").read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError(f"{last}.log does not give the detector's common mode once")

    averages = {swap: [qd.detector_average(tables[swap, code], settle, measured, rate) for code in CODES]
                for swap in SWAPS}
    middle = averages[0][CODES.index(0)]
    xofs_points = [(xofs, qd.detector_average(table, settle, measured, rate) - middle)
                   for xofs, table in zip(XOFS_ENDS, ends)]
    return {
        "clocks": {swap: qd.lane_clocks(tables[swap, 0], settle, measured, rate) for swap in SWAPS},
        "skews": [qd.lane_clocks(tables[0, code], settle, measured, rate)["skew"] for code in CODES],
        "averages": averages,
        "xofs": sorted(xofs_points + [(XOFS_MIDDLE, 0.0)]),
        "common": float(found[0]),
    }


def comparator_runs(corner, ofs, name):
    """Straight and swapped threshold searches at an ofs code, the swapped one written to NAME.txt."""
    return [qd.set_codes(corner.vdd, qd.ofs_levels(ofs)) + threshold_run(corner, f"straight_{name}", 0),
            threshold_run(corner, name, 1)]


def read_thresholds(corner, name, swapped_table):
    straight = wf.read_table(corner.folder / f"straight_{name}.txt", COMPARATOR_COLUMNS)
    return threshold(corner, straight, 0), threshold(corner, swapped_table, 1)


def comparator_fit(corner, common):
    """The comparator's decision with its inputs shorted at every ofs code."""
    corner.run("shorted", detector_body(corner, common, [shorted_run(corner, "shorted")]), COMPARATOR_COLUMNS)
    return {"shorted": shorted_decisions(corner, "shorted")}


def thresholds(corner, ofs, common):
    """Straight and swapped thresholds of the comparator at an ofs code."""
    swapped = corner.run("thresholds", detector_body(corner, common, comparator_runs(corner, ofs, "thresholds")),
                         COMPARATOR_COLUMNS)
    return read_thresholds(corner, "thresholds", swapped)


def ofs_saturated(shorted):
    """Whether the shorted-input decisions went one way at every ofs code, so the offset lies beyond the trim."""
    shorted = np.asarray(shorted, dtype=bool)
    if shorted.shape != (32,):
        raise BenchError(f"{shorted.size} shorted-input decisions, not 32")
    return bool(np.all(shorted) or not np.any(shorted))


def final(corner, divider, code, ofs, xofs, name="final", rate="half", coupling=None):
    """Lane clocks and XOR average at the picked codes in both input-swap states."""
    vdd = corner.vdd
    settle, measured = CYCLES[rate]
    names = [f"{name}_s{swap}" for swap in SWAPS[:-1]] + [name]
    runs = [clock_run(vdd, run, code, swap, xofs, ofs, rate=rate) for run, swap in zip(names, SWAPS)]
    corner.run(name, clock_body(corner, divider, runs, rate, coupling), CLOCK_COLUMNS)
    found = {}
    for run, swap in zip(names, SWAPS):
        table = wf.read_table(corner.folder / f"{run}.txt", CLOCK_COLUMNS)
        found[swap] = (qd.lane_clocks(table, settle, measured, rate),
                       qd.detector_average(table, settle, measured, rate))
    return found


HARNESS = ROOT / "build" / "harness" / "verilator" / "quad_harness"


def build(folder):
    """dq_ctrl with the quad harness, compiled by Verilator into FOLDER/verilator/quad_harness."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    build_step(["verilator", "--cc", "--exe", "--build", "-j", "1", "-Wall", "--top-module", "dq_ctrl",
                "--Mdir", str(folder / "verilator"), "-o", "quad_harness",
                "-CFLAGS", f"-O0 -std=c++17 -I{TB}", *sources(), str(TB / "quad_harness.cpp")],
               folder, "harness_build.log")
    return folder / "verilator" / "quad_harness"


def built_harness(program=HARNESS):
    """The harness that `make harness` compiled before the check, newer than every source it was built from."""
    if not program.exists():
        raise BenchError(f"no quad harness at {program}: build it with `make harness` before the bench")
    stale = [path for path in harness_sources() if path.stat().st_mtime > program.stat().st_mtime]
    if stale:
        raise BenchError(f"the quad harness at {program} is older than {stale[0].name}: build it again with "
                         "`make harness`")
    return program


def harness_sources():
    return [Path(path) for path in sources()] + [TB / "quad_harness.cpp"] + sorted(TB.glob("*.h"))


def write_plant(corner, path, measured, thresholds_at=None, rate="half"):
    """The plant file of the harness. At quarter rate its first line sets the rate, so that the harness searches
    qtrim."""
    lines = [] if rate == "half" else [f"rate {rate}"]
    lines += [f"f_ref {corner.fref:g}", f"tau {POLE:g}",
             "short " + " ".join(str(int(high)) for high in measured["shorted"])]
    for swap, averages in sorted(measured["averages"].items()):
        lines += [f"average {swap} {code} {average:.9g}" for code, average in zip(CODES, averages)]
    lines += [f"xofs {code} {change:.9g}" for code, change in measured["xofs"]]
    if thresholds_at is not None:
        ofs, (straight, swapped) = thresholds_at
        lines += [f"straight {straight[0]:.9g} {straight[1]}", f"swapped {swapped[0]:.9g} {swapped[1]}", f"ofs {ofs}"]
    lines.append(f"track_runs {TRACK_RUNS}")
    path.write_text("\n".join(lines) + "\n")


HARNESS_FIGURES = {"offset": ("ofs",), "trim": ("ofs", "trim", "xofs", "err_trim", "tracked", "tracked_low",
                                                "tracked_high")}


def harness(harness_path, folder, mode, plant, name=None):
    log = f"{name or 'harness_' + mode}.log"
    text = build_step([str(harness_path), mode, str(plant)], folder, log)
    return harness_figures(text, mode, folder / log)


def harness_figures(text, mode, log):
    """The integer figures that the harness printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match:
            if match[1] in found:
                raise BenchError(f"the harness printed {match[1]} twice, see {log}")
            found[match[1]] = int(match[2])
    missing = [name for name in HARNESS_FIGURES[mode] if name not in found]
    if missing:
        raise BenchError(f"the harness printed no {', '.join(missing)}, see {log}")
    return found


def search(corner, harness_path, measured, at_ofs, suffix="", rate="half"):
    """dq_ctrl's offset search on the shorted-input decisions, then its trim search with the thresholds at that
    ofs: the ofs, the thresholds and what the harness picked."""
    folder = corner.folder
    write_plant(corner, folder / f"plant_offset{suffix}.txt", measured, rate=rate)
    ofs = harness(harness_path, folder, "offset", folder / f"plant_offset{suffix}.txt",
                  f"harness_offset{suffix}")["ofs"]
    trimmed = at_ofs(ofs)
    write_plant(corner, folder / f"plant{suffix}.txt", measured, (ofs, trimmed), rate)
    picked = harness(harness_path, folder, "trim", folder / f"plant{suffix}.txt", f"harness_trim{suffix}")
    if picked["ofs"] != ofs:
        raise BenchError(f"the offset search picked {picked['ofs']} in the trim run and {ofs} before")
    return ofs, trimmed, picked


# Every XOR-side offset that xofs can cancel must trim without err_trim. The
# reach moves the fitted averages of both swap states alike, as an offset
# between the swaps does, so that this offset takes a set value, and finds on
# each side the smallest at which dq_ctrl's start-up searches raise err_trim,
# by halving from REACH_CEILING times the largest offset that xofs cancels.
REACH_CEILING = 2.0
REACH_HALVINGS = 10


def shifted(measured, shift):
    """The fitted detector with every XOR average moved by shift."""
    return {**measured, "averages": {swap: [average + shift for average in averages]
                                     for swap, averages in measured["averages"].items()}}


def xor_side_offset(measured, thresholds_at):
    """The offset between the swaps that xofs cancels: the mean of the two swap states' averages at code 0 less
    the mean of the comparator's two thresholds."""
    _, (straight, swapped) = thresholds_at
    middle = CODES.index(0)
    return (0.5 * (measured["averages"][0][middle] + measured["averages"][1][middle])
            - 0.5 * (straight[0] + swapped[0]))


def offset_reach(corner, harness_path, measured, thresholds_at, rate="half"):
    """On each side, the smallest XOR-side offset at which the searches raise err_trim and its share of the
    largest offset that xofs cancels on that side: {side: (offset, share)} for side +1 and -1."""
    own = xor_side_offset(measured, thresholds_at)
    _, changes = zip(*measured["xofs"])
    if changes[0] <= 0 or changes[-1] >= 0:
        raise BenchError("xofs does not move the XOR average down as its code rises")
    folder = corner.folder
    path = folder / "plant_reach.txt"

    def raises(offset):
        write_plant(corner, path, shifted(measured, offset - own), thresholds_at, rate)
        return harness(harness_path, folder, "trim", path, "harness_reach")["err_trim"] == 1

    if raises(0.0):
        raise BenchError("the searches raise err_trim with no XOR-side offset, see harness_reach.log")
    found = {}
    # xofs at its highest code cancels a positive offset, at its lowest a negative one
    for side, cancelled in ((1, -changes[-1]), (-1, changes[0])):
        low, high = 0.0, REACH_CEILING * cancelled
        if not raises(side * high):
            found[side] = (side * high, REACH_CEILING)
            continue
        for _ in range(REACH_HALVINGS):
            middle = 0.5 * (low + high)
            low, high = (low, middle) if raises(side * middle) else (middle, high)
        found[side] = (side * high, high / cancelled)
    return found


def quad(corner, divider=True, rate="half"):
    harness_path = built_harness()
    coupling = qd.coupling_offsets(corner) if rate == "quarter" else None
    measured = clock_fit(corner, divider, rate, coupling)
    common = measured["common"]
    measured.update(comparator_fit(corner, common))
    ofs, trimmed, picked = search(corner, harness_path, measured, lambda code: thresholds(corner, code, common),
                                  rate=rate)
    reach = offset_reach(corner, harness_path, measured, (ofs, trimmed), rate)
    confirmed = final(corner, divider, picked["trim"], ofs, picked["xofs"], rate=rate, coupling=coupling)
    report(measured, ofs, trimmed, picked, confirmed)
    print(f"xor_side_offset_mv = {xor_side_offset(measured, (ofs, trimmed)) * 1e3:.4f}")
    for side, name in ((1, "up"), (-1, "down")):
        print(f"offset_reach_{name}_mv = {reach[side][0] * 1e3:.4f}")
    print(f"offset_reach_share = {min(share for _, share in reach.values()):.3f}")
    if coupling is not None:
        print(f"coupling_i_mv = {coupling[0] * 1e3:.2f}")
        print(f"coupling_q_mv = {coupling[1] * 1e3:.2f}")


def report(measured, ofs, trimmed, picked, confirmed):
    code, xofs = picked["trim"], picked["xofs"]
    untrimmed = measured["clocks"][0]
    averages, swapped_averages = measured["averages"][0], measured["averages"][1]
    (straight, _, straight_dither), (swapped, _, swapped_dither) = trimmed
    offsets = detector_offsets(measured["skews"], averages, swapped_averages, straight, swapped)
    slope = offsets["slope"]
    xofs_codes, xofs_changes = zip(*measured["xofs"])
    xofs_step = (xofs_changes[-1] - xofs_changes[0]) / (xofs_codes[-1] - xofs_codes[0])
    worst = largest([confirmed[swap][0]["skew"] for swap in SWAPS])

    # The row's figure is the worse of the two input-swap states, since the
    # tracker keeps toggling the swap after lock.
    print(f"error_trimmed_deg = {abs(worst):.4f}")
    print(f"error_untrimmed_deg = {abs(untrimmed['skew']):.4f}")
    for swap in SWAPS:
        clocks = confirmed[swap][0]
        print(f"skew_trimmed_s{swap}_deg = {clocks['skew']:.4f}")
        print(f"skew_rise_trimmed_s{swap}_deg = {clocks['skew_rise']:.4f}")
        print(f"skew_fall_trimmed_s{swap}_deg = {clocks['skew_fall']:.4f}")
        print(f"skew_untrimmed_s{swap}_deg = {measured['clocks'][swap]['skew']:.4f}")
    print(f"code = {code}")
    print(f"code_tracked = {picked['tracked']}")
    print(f"code_tracked_low = {picked['tracked_low']}")
    print(f"code_tracked_high = {picked['tracked_high']}")
    print(f"null_code = {offsets['null']:.3f}")
    for k, state in enumerate(offsets["states"]):
        print(f"state{k}_code = {state:.3f}")
    print(f"state_code_worst = {abs(largest(offsets['states'])):.3f}")
    print(f"err_trim = {picked['err_trim']}")

    # comparator: its own offset flips with chop, the mean does not
    print(f"ofs = {ofs}")
    print(f"ofs_saturated = {int(ofs_saturated(measured['shorted']))}")
    offset, degrees = comparator_offset(straight, swapped, slope)
    print(f"offset_trimmed_mv = {offset * 1e3:.4f}")
    print(f"offset_trimmed_deg = {degrees:.4f}")
    print(f"threshold_straight_mv = {straight * 1e3:.4f}")
    print(f"threshold_swapped_mv = {swapped * 1e3:.4f}")
    print(f"dither_straight_mv = {straight_dither * 1e3:.4f}")
    print(f"dither_swapped_mv = {swapped_dither * 1e3:.4f}")

    # detector offsets, in mV at the XOR's output and in degrees
    print(f"xor_slope_mv_per_deg = {slope * 1e3:.4f}")
    for name in ("lane_offset", "swap_offset", "threshold_mean"):
        print(f"{name}_mv = {offsets[name] * 1e3:.4f}")
        print(f"{name}_deg = {offsets[name] / slope:.4f}")

    # XOR-side trim
    print(f"xofs = {xofs}")
    print(f"xofs_step_mv = {xofs_step * 1e3:.4f}")
    for xofs_code, change in measured["xofs"]:
        print(f"xofs_{xofs_code}_change_mv = {change * 1e3:.4f}")
    for swap in SWAPS:
        for code_point, value in zip(CODES, measured["averages"][swap]):
            print(f"xor_s{swap}_{label(code_point)}_mv = {value * 1e3:.4f}")
        print(f"xor_final_s{swap}_mv = {confirmed[swap][1] * 1e3:.4f}")
        predicted = average_at(CODES, measured["averages"][swap], code) + np.interp(xofs, xofs_codes, xofs_changes)
        print(f"xor_predicted_s{swap}_mv = {predicted * 1e3:.4f}")


def main(argv=None):
    if argv is None:
        argv = sys.argv[1:]
    if argv[:1] == ["build"]:
        try:
            print(build(HARNESS.parent.parent))
        except BenchError as error:
            print(f"harness build failed: {error}", file=sys.stderr)
            return 1
        return 0
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--unloaded", action="store_true",
                        help="leave out div2 with its dummy and buffers, qpre and div8's first stage (half rate only)")
    parser.add_argument("--rate", choices=sorted(qd.DIVISION), default="half",
                        help="the lanes' rate; quarter searches and reports the quarter-rate trim")
    arguments = parser.parse_args(argv)
    if arguments.unloaded and arguments.rate != "half":
        parser.error("--unloaded runs at half rate only, since the quarter-rate lanes come from div2")
    return qd.run(lambda corner: quad(corner, divider=not arguments.unloaded, rate=arguments.rate))


if __name__ == "__main__":
    sys.exit(main())
