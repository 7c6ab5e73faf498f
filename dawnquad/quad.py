"""Quadrature error before and after the trim that dq_ctrl picks: the quad bench."""

import argparse
import re
import sys

import numpy as np

from dawnquad import quadrature as qd
from dawnquad import waveform as wf
from dawnquad.deck import CONTROL, BenchError
from dawnquad.logic import TB, run as build_step, sources

# At 16 settling cycles the skew lies within 0.002 degree, and the XOR
# average within 0.1 mV (0.03 degree), of a run settled for 48.
SETTLE = 16
MEASURED = 8
CODES = (-16, 0, 16)

# Comparator searches. The test level goes in at the XOR's outputs through
# 1 Ohm, so the comparator sees the average through the real filter and its
# own kickback builds up there as it does in the loop. The dividers are
# stopped by taking their bias, because a CML latch pair without its clock
# runs free. Each level of a search is held for WAITS[k] clk cycles and only
# the last decision counts. The filter's slow pole is 13 ns, and the waits
# leave about 0.1 mV of each halving step. The two end levels only tell the
# side on which dec is high, so they are held for less.
RANGE = 8e-3
WAITS = (3, 4, 7, 6, 5, 4, 3, 3)
FIRST_FALL = 2e-9
READ_DELAY = 3.5e-9
SAMPLE_AHEAD = 0.1e-9
COMPARATOR_STEP = 0.5e-9

# one pole of the detector's average (10 kOhm and 500 fF), for the plant
POLE = 5e-9

VECTORS = "far_i_p far_i_n far_q_p far_q_n xqed.xor_p xqed.xor_n xqed.avg_p xqed.avg_n clk dec"
COMPARATOR_COLUMNS = ["time", "xor", "v(dec)", "v(clk)"]


def label(code):
    return f"m{-code}" if code < 0 else f"p{code}" if code > 0 else "0"


def injection(corner):
    common = corner.vdd - qd.DETECTOR_DROP
    return (f"vinject_common inject_common 0 {common:g}\n"
            "vinject_p inject_p inject_common 0\nvinject_n inject_n inject_common 0\n"
            "rinject_p inject_p xqed.xor_p 1e12\nrinject_n inject_n xqed.xor_n 1e12\n")


def stop_dividers(divider, common):
    """Control lines that stop the dividers and connect the test level at a common mode (a number or $common)."""
    lines = [f"alter @vdrive_p[sin] = [ 0 0 {qd.INPUT:g} 0 0 0 ]",
             f"alter @vdrive_n[sin] = [ 0 0 {qd.INPUT:g} 0 0 180 ]",
             "alter @iqdiv[dc] = 0",
             "alter @rinject_p[resistance] = 1",
             "alter @rinject_n[resistance] = 1",
             f"alter vinject_common dc = {common}"]
    if divider:
        lines.append("alter @idiv2[dc] = 0")
    return "\n".join(lines) + "\n"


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
            "let avg = v(xqed.avg_p) - v(xqed.avg_n)\n"
            f"wrdata {name}.txt xor avg v(dec) v(clk)\n")


def shorted_run(corner, name):
    """One decision at each ofs code with the comparator inputs shorted, the code moved after each read."""
    vdd = corner.vdd
    lines = ["alter vchop dc = 0", f"alter vshort dc = {vdd:g}", "alter vinject_p dc = 0", "alter vinject_n dc = 0",
             qd.set_codes(vdd, qd.ofs_levels(0)).rstrip(), comparator_start(corner, 32, 0).rstrip()]
    for code in range(1, 32):
        lines += ["delete all", qd.set_codes(vdd, qd.ofs_levels(code)).rstrip(),
                  f"stop when time > {read_time(corner, code):g}", "resume"]
    lines += ["delete all", "resume", "alter vshort dc = 0", write_comparator(name).rstrip()]
    return "\n".join(lines) + "\n"


def threshold_run(corner, name, chop):
    """Bisection of the test level for the decision's flip: both ends of RANGE, then halving steps."""
    vdd = corner.vdd
    reads = np.cumsum(WAITS) - 1
    lines = [f"alter vchop dc = {vdd * chop:g}",
             f"alter vinject_p dc = {-RANGE / 2:g}",
             f"alter vinject_n dc = {RANGE / 2:g}",
             comparator_start(corner, int(reads[-1]) + 1, int(reads[0])).rstrip()]
    for level, read in enumerate(reads):
        lines += ["delete all", f"let high = v(dec)[length(v(dec)) - 1] gt {vdd / 2:g}"]
        if level == len(reads) - 1:
            lines.append("resume")
            break
        if level == 0:
            lines += ["let first = high", f"let level = {RANGE:g}"]
        elif level == 1:
            lines += [f"let lower = {-RANGE:g}", f"let upper = {RANGE:g}", "let level = 0"]
        else:
            lines += ["if high eq first", "let lower = level", "else", "let upper = level", "end",
                      "let level = (lower + upper) / 2"]
        lines += ["let half = level / 2", "let minus = -half",
                  "alter vinject_p dc = $&half", "alter vinject_n dc = $&minus",
                  f"stop when time > {read_time(corner, int(reads[level + 1])):g}", "resume"]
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


def threshold(corner, table):
    return wf.decision_threshold(*decisions(corner, table, np.cumsum(WAITS) - 1))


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


def deck_body(corner, divider, runs):
    """The shared circuit with every code at its start value and the runs, each set by alter."""
    body = qd.circuit(corner, divider=divider) + injection(corner) + CONTROL + f"save {VECTORS}\n"
    return body + "destroy all\n".join(runs) + ".endc"


def fit(corner, divider):
    """Lane clocks and XOR average at CODES, then the comparator at ofs 16 with its inputs shorted and straight
    and swapped."""
    vdd = corner.vdd
    runs = []
    for code in CODES:
        runs.append(qd.set_codes(vdd, qd.trim_levels(code))
                    + qd.transient(f"xor_{label(code)}", SETTLE + MEASURED + 1, ["far_i", "far_q", "xor", "common"]))
    runs[-1] += "let common = mean(common)\nset common = \"$&common\"\necho common_mode = $common\n"
    runs.append(qd.set_codes(vdd, qd.trim_levels(0)) + stop_dividers(divider, "$common") + shorted_run(corner, "shorted"))
    runs.append(qd.set_codes(vdd, qd.ofs_levels(16)) + threshold_run(corner, "straight_16", 0))
    runs.append(threshold_run(corner, "fit", 1))
    corner.run("fit", deck_body(corner, divider, runs), COMPARATOR_COLUMNS)
    tables = {code: wf.read_table(corner.folder / f"xor_{label(code)}.txt", ["time", "far_i", "far_q", "xor"])
              for code in CODES}
    shorted = wf.read_table(corner.folder / "shorted.txt", COMPARATOR_COLUMNS)
    straight = wf.read_table(corner.folder / "straight_16.txt", COMPARATOR_COLUMNS)
    swapped = wf.read_table(corner.folder / "fit.txt", COMPARATOR_COLUMNS)
    found = re.findall(r"(?m)^common_mode = (\S+)$", (corner.folder / "fit.log").read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError("fit.log does not give the detector's common mode once")
    return {
        "clocks": qd.lane_clocks(tables[0], SETTLE, MEASURED),
        "averages": [qd.detector_average(tables[code], SETTLE, MEASURED) for code in CODES],
        "shorted": decisions(corner, shorted, range(32))[1],
        "straight": threshold(corner, straight),
        "swapped": threshold(corner, swapped),
        "common": float(found[0]),
    }


def thresholds(corner, divider, ofs, common):
    """Straight and swapped thresholds of the comparator at an ofs code."""
    vdd = corner.vdd
    runs = [stop_dividers(divider, f"{common:.9g}") + qd.set_codes(vdd, qd.ofs_levels(ofs))
            + threshold_run(corner, "straight_ofs", 0),
            threshold_run(corner, "thresholds", 1)]
    swapped = corner.run("thresholds", deck_body(corner, divider, runs), COMPARATOR_COLUMNS)
    straight = wf.read_table(corner.folder / "straight_ofs.txt", COMPARATOR_COLUMNS)
    return threshold(corner, straight), threshold(corner, swapped)


def final(corner, divider, code, ofs):
    vdd = corner.vdd
    runs = [qd.set_codes(vdd, {**qd.trim_levels(code), **qd.ofs_levels(ofs)})
            + qd.transient("final", SETTLE + MEASURED + 1, ["far_i", "far_q", "xor"])]
    table = corner.run("final", deck_body(corner, divider, runs), ["time", "far_i", "far_q", "xor"])
    return qd.lane_clocks(table, SETTLE, MEASURED), qd.detector_average(table, SETTLE, MEASURED)


def build(folder):
    """dq_ctrl with the quad harness, built in the run's folder."""
    build_folder = folder / "verilator"
    build_step(["verilator", "--cc", "--exe", "--build", "-j", "1", "-Wall", "--top-module", "dq_ctrl",
                "--Mdir", str(build_folder), "-o", "quad_harness", "-CFLAGS", f"-O0 -std=c++17 -I{TB}",
                *sources(), str(TB / "quad_harness.cpp")], folder, "harness_build.log")
    return build_folder / "quad_harness"


def write_plant(corner, path, measured, thresholds_at=None):
    lines = [f"f_ref {corner.fref:g}", f"tau {POLE:g}",
             "short " + " ".join(str(int(high)) for high in measured["shorted"])]
    lines += [f"average {code} {average:.9g}" for code, average in zip(CODES, measured["averages"])]
    if thresholds_at is not None:
        ofs, (straight, swapped) = thresholds_at
        lines += [f"straight {straight[0]:.9g} {straight[1]}", f"swapped {swapped[0]:.9g} {swapped[1]}", f"ofs {ofs}"]
    path.write_text("\n".join(lines) + "\n")


def harness(harness_path, folder, mode, plant):
    text = build_step([str(harness_path), mode, str(plant)], folder, f"harness_{mode}.log")
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (-?\d+)", line.strip())
        if match:
            found[match[1]] = int(match[2])
    wanted = ("ofs", "trim", "err_trim") if mode == "trim" else ("ofs",)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise BenchError(f"the harness printed no {', '.join(missing)}, see {folder / f'harness_{mode}.log'}")
    return found


def quad(corner, divider=True):
    folder = corner.folder
    harness_path = build(folder)

    measured = fit(corner, divider)
    write_plant(corner, folder / "plant_offset.txt", measured)
    ofs = harness(harness_path, folder, "offset", folder / "plant_offset.txt")["ofs"]

    trimmed = thresholds(corner, divider, ofs, measured["common"])
    write_plant(corner, folder / "plant.txt", measured, (ofs, trimmed))
    picked = harness(harness_path, folder, "trim", folder / "plant.txt")
    if picked["ofs"] != ofs:
        raise BenchError(f"the offset search picked {picked['ofs']} in the trim run and {ofs} before")
    code = picked["trim"]

    clocks, average = final(corner, divider, code, ofs)

    untrimmed = measured["clocks"]
    straight_16, swapped_16 = measured["straight"][0], measured["swapped"][0]
    (straight, _, straight_dither), (swapped, _, swapped_dither) = trimmed
    averages = measured["averages"]
    slope = (averages[-1] - averages[0]) / (CODES[-1] - CODES[0])
    null = code_at(CODES, averages, 0.5 * (straight + swapped))

    # The comparator's offset is its threshold with the inputs straight,
    # referred to the XOR's output. The part of the thresholds common to both
    # chop states is the residual that chopping leaves.
    print(f"error_trimmed_deg = {abs(clocks['skew']):.4f}")
    print(f"error_untrimmed_deg = {abs(untrimmed['skew']):.4f}")
    print(f"offset_untrimmed_mv = {straight_16 * 1e3:.4f}")
    print(f"offset_trimmed_mv = {straight * 1e3:.4f}")
    print(f"skew_trimmed_deg = {clocks['skew']:.4f}")
    print(f"skew_untrimmed_deg = {untrimmed['skew']:.4f}")
    print(f"skew_rise_trimmed_deg = {clocks['skew_rise']:.4f}")
    print(f"skew_fall_trimmed_deg = {clocks['skew_fall']:.4f}")
    print(f"code = {code}")
    print(f"ofs = {ofs}")
    print(f"err_trim = {picked['err_trim']}")
    print(f"null_code = {null:.3f}")
    print(f"chop_residual_mv = {0.5 * (straight + swapped) * 1e3:.4f}")
    print(f"threshold_straight_untrimmed_mv = {straight_16 * 1e3:.4f}")
    print(f"threshold_swapped_untrimmed_mv = {swapped_16 * 1e3:.4f}")
    print(f"threshold_straight_mv = {straight * 1e3:.4f}")
    print(f"threshold_swapped_mv = {swapped * 1e3:.4f}")
    print(f"dither_straight_mv = {straight_dither * 1e3:.4f}")
    print(f"dither_swapped_mv = {swapped_dither * 1e3:.4f}")
    print(f"polarity_straight = {trimmed[0][1]}")
    print(f"polarity_swapped = {trimmed[1][1]}")
    for code_point, value in zip(CODES, averages):
        print(f"xor_{label(code_point)}_mv = {value * 1e3:.4f}")
    print(f"xor_slope_mv = {slope * 1e3:.4f}")
    print(f"xor_final_mv = {average * 1e3:.4f}")
    print(f"xor_predicted_mv = {average_at(CODES, averages, code) * 1e3:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--unloaded", action="store_true", help="leave out div2 with its dummy and div8's first stage")
    arguments = parser.parse_args(argv)
    return qd.run(lambda corner: quad(corner, divider=not arguments.unloaded))


if __name__ == "__main__":
    sys.exit(main())
