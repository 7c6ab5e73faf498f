"""Start-up of the behavioural loop with dq_ctrl through d_cosim, fitted to block runs at the corner."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from dawnquad import fits, trim
from dawnquad import waveform as wf
from dawnquad.behavioural import compile_oscillator
from dawnquad.bench import BANDS, oscillator_sweep
from dawnquad.deck import CONTROL, REFERENCE_EDGE, REFERENCE_IMPEDANCE, ROOT, BenchError, Corner

DECK = ROOT / "model" / "startup.sp"
TRIM_DECK = ROOT / "benches" / "qdiv_trim.sp"
QUARTER_TRIM_DECK = ROOT / "benches" / "quarter_trim.sp"
RTL = ROOT / "rtl"
CONTROLLER_TOP = "dq_ctrl_cosim"
CONTROLLER = "dq_ctrl"

# oscillator and time step
# The oscillator model runs at an eighth of the fitted frequency, near 1 GHz,
# and the chain after it divides by 4. The phase stays an exact integral, and
# 50 steps of the scaled cycle place each fb edge within one step (20 ps).
SCALE = 8
STEP = 20e-12
OUTPUT_STEP = 2e-9
RUN_TIME = 25e-6
RELEASE = 2e-9
FIRST_EDGE = 1e-9

# tuning fit
GAIN_OFFSET = 0.15
GAIN_REACH = 2
RAIL_MARGIN = 0.3

# quadrature path, in degrees of quadrature error
UNTRIMMED = 3.0
TRIM_CODES = (-31, 31)
COMPARATOR_OFFSET = 0.5
XOR_OFFSET = -1.2
OFS_STEP = 0.27
XOFS_STEP = 0.27
AVERAGE_RESISTOR = 1e3
AVERAGE_CAPACITOR = 5e-12

# quarter rate, in degrees at 2 GHz
# The untrimmed error has the other sign from the half-rate one, so the
# quarter search cannot end on the half-rate code by chance.
QUARTER_UNTRIMMED = -2.0

# rate change
# Once start-up is done the deck writes CTRL with rate set, then runs until
# lock is back with the quarter-rate searches done, within RATE_CHANGE_TIME.
RATE_CHANGE_TIME = 6e-6

# values taken as fixed
GATE = 1e-12
CODE_EDGE = 20e-12
RESET_DELAY = 150e-12
CHAIN_DELAY = 0.4e-9
HOLD_RESISTANCE = 1e3
TUNE_RESISTOR = 2e3
INPUT_LOAD = 10e-15
PHASE0 = 0.75
SWING = 0.6

# start-up cases, run outside CI
# The detector loses a reference edge that comes within its flop and reset
# delays of the reset before it, about 0.15 period, so the largest error it
# can hold at the close is about 0.85 period. fb is placed 0.8 and 0.2 period
# after the reference. While fb drifts later against the reference the first
# gives about +0.8 period, and while it drifts earlier the second gives about
# -0.8.
CASE_SHIFTS = (0.0, 0.5, -0.5)
CASE_OFFSETS = (0.8, 0.2)
AFTER_CLOSE = 0.1e-6
RESET_BAND = 8
RETRY_STATE = 5
DETECTOR_WINDOW = 3
CASES_CSV = ROOT / "runs" / "startup_cases.csv"
CASE_FIELDS = ["case", "curve_shift_steps", "wanted_fb_offset_period", "band_at_close", "fb_offset_period",
               "detector_at_close", "detector_error_period", "locked", "lock_time_us", "retry", "final_band",
               "trim_code", "xofs_code", "vctrl_min_v", "vctrl_max_v", "vctrl_lock_v"]

COLUMNS = ["time", "vctrl", "done", "a_lock", "a_hold", "a_band3", "a_band2", "a_band1", "a_band0", "code",
           "xofs_code", "a_state3", "a_state2", "a_state1", "a_state0"]


@dataclass(frozen=True)
class Tuning:
    """Each band's frequency at vsearch, and its slope and bow there, in Hz, Hz/V and Hz/V^2."""
    vsearch: float
    centres: np.ndarray
    gains: np.ndarray
    bows: np.ndarray
    fitted: tuple

    def frequency(self, band, vctrl, vdd):
        swing = min(max(vctrl, RAIL_MARGIN), vdd - RAIL_MARGIN) - self.vsearch
        return self.centres[band] + swing * (self.gains[band] + swing * self.bows[band])


def reachable(centres, target, reach=GAIN_REACH):
    """Bands within reach of the one whose centre is nearest the target."""
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or len(centres) == 0 or not np.all(np.isfinite(centres)):
        raise BenchError("no band centres to choose from")
    nearest = int(np.argmin(np.abs(centres - target)))
    return tuple(range(max(nearest - reach, 0), min(nearest + reach, len(centres) - 1) + 1))


def curve(volts, frequencies, vsearch):
    """Slope and bow at vsearch of the parabola through three tuning points."""
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.shape != (3,) or frequencies.shape != (3,) or len(set(volts)) != 3:
        raise BenchError("a band's curve needs three distinct voltages, each with a frequency")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(frequencies))):
        raise BenchError("a tuning point is not finite")
    bow, gain, _ = np.polyfit(volts - vsearch, frequencies, 2)
    if gain == 0:
        raise BenchError("the band does not tune")
    return float(gain), float(bow)


def tuning_fit(corner, target):
    """Centres of all bands at vsearch, and slope and bow of the bands the search can end in.

    Bands outside reach are only visited with vctrl held at vsearch, so
    each takes the slope of the nearest fitted band and no bow.
    """
    vsearch = corner.vdd / 2
    centres, _ = oscillator_sweep(corner, [(band, vsearch) for band in range(BANDS)])
    fitted = reachable(centres, target)
    points = [(band, vsearch + sign * GAIN_OFFSET) for band in fitted for sign in (-1, 1)]
    sides, _ = oscillator_sweep(corner, points)
    gains = np.zeros(BANDS)
    bows = np.zeros(BANDS)
    for k, band in enumerate(fitted):
        volts = [vsearch - GAIN_OFFSET, vsearch, vsearch + GAIN_OFFSET]
        gains[band], bows[band] = curve(volts, [sides[2 * k], centres[band], sides[2 * k + 1]], vsearch)
    for band in range(BANDS):
        if band not in fitted:
            gains[band] = gains[min(fitted, key=lambda other: abs(other - band))]
    return Tuning(vsearch, np.asarray(centres, dtype=float), gains, bows, fitted)


def lock_point(tuning, target, vdd):
    """Band nearest the target at vsearch and the vctrl that its curve needs, within the control range."""
    band = min(tuning.fitted, key=lambda b: abs(tuning.centres[b] - target))
    volts = np.linspace(RAIL_MARGIN, vdd - RAIL_MARGIN, 241)
    error = np.abs([tuning.frequency(band, v, vdd) - target for v in volts])
    return band, float(volts[int(np.argmin(error))])


def pump_curves(corner, vctrl):
    """Up and down current against vctrl, from the pump's own sweep.

    Both fall to zero at the rails, beyond the sweep's ends, which keeps
    vctrl inside the supply when the loop runs to a rail.
    """
    icp_up, icp_down = fits.pump_currents(corner, vctrl)
    up = wf.read_table(corner.folder / "pump_up.txt", ["v-sweep", "i(vvctrl)"])
    down = wf.read_table(corner.folder / "pump.txt", ["v-sweep", "i(vvctrl)"])
    if not np.array_equal(up["v-sweep"], down["v-sweep"]):
        raise BenchError("the pump's up and down sweeps differ in vctrl")
    volts = np.concatenate(([0.0], up["v-sweep"], [corner.vdd]))
    rising = np.concatenate(([up["i(vvctrl)"][0]], up["i(vvctrl)"], [0.0]))
    falling = np.concatenate(([0.0], -down["i(vvctrl)"], [-down["i(vvctrl)"][-1]]))
    return icp_up, icp_down, volts, rising, falling


def table_expression(node, xs, ys, scale=1.0):
    """ngspice pwl() of a node through the points, each y divided by scale."""
    xs = np.asarray(xs, dtype=float)
    ys = np.asarray(ys, dtype=float)
    if xs.shape != ys.shape or len(xs) < 2 or np.any(np.diff(xs) <= 0):
        raise BenchError("a table needs two points or more with rising x")
    pairs = ", ".join(f"{x:.6g}, {y / scale:.8g}" for x, y in zip(xs, ys))
    return f"pwl(v({node}), {pairs})"


def vmon_thresholds(corner):
    """vmon's wide and narrow thresholds in V, from its divider's taps at the corner."""
    vdd = corner.vdd
    taps = ["ref_low_wide", "ref_low_narrow", "ref_high_narrow", "ref_high_wide"]
    body = (f"vvdd vdd 0 {vdd:g}\nvvss vss 0 0\nvvctrl vctrl 0 {vdd / 2:g}\nvclk clk 0 0\nvnarrow narrow 0 0\n"
            + fits.instance(corner, "xvmon", "vmon")
            + fits.control("dc vvctrl 0.6 0.61 0.01",
                           "wrdata vmon.txt " + " ".join(f"v(xvmon.{tap})" for tap in taps)))
    table = corner.run("vmon", body, ["v-sweep"] + [f"v(xvmon.{tap})" for tap in taps])
    low_wide, low_narrow, high_narrow, high_wide = (float(table[f"v(xvmon.{tap})"][0]) for tap in taps)
    if not 0 < low_wide < low_narrow < high_narrow < high_wide < vdd:
        raise BenchError(f"vmon's taps are out of order: {low_wide:.3f}, {low_narrow:.3f}, "
                         f"{high_narrow:.3f}, {high_wide:.3f} V")
    return low_wide, low_narrow, high_narrow, high_wide


def skew_step(corner, deck=TRIM_DECK, rate="half"):
    """Skew a trim code in degrees, from a trim deck (qdiv_trim or quarter_trim) run at the two codes of TRIM_CODES.

    The deck writes one table a code, so the run is named after the last
    code's table, which is the one that the runner checks for.
    """
    text = deck.read_text()
    loop = re.search(r"(?m)^foreach code [-\d ]+$", text)
    if not loop:
        raise BenchError(f"{deck.name} has no code loop")
    lines = [line for line in text.replace(loop.group(0), "foreach code " + " ".join(map(str, TRIM_CODES)))
             .splitlines()[1:] if not re.match(r"(?i)^\.(include|option|end)\b", line)]
    runs = trim.RATES[rate]
    corner.run(f"{runs.prefix}_{TRIM_CODES[-1]}", "\n".join(lines), ["time", "far_i", "far_q"])
    low, high = (trim.measure(corner.folder, code, runs)[0] for code in TRIM_CODES)
    return (high - low) / (TRIM_CODES[1] - TRIM_CODES[0])


def compile_controller(folder):
    """Icarus build of dq_ctrl behind its d_cosim wrapper."""
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    log = folder / "iverilog.log"
    with open(log, "w") as handle:
        status = subprocess.run(["iverilog", "-g2012", "-o", CONTROLLER, "-s", CONTROLLER_TOP, *sources],
                                cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0 or not (folder / CONTROLLER).exists():
        raise BenchError(f"iverilog exited {status}, see {log}")


@dataclass(frozen=True)
class Fit:
    tuning: Tuning
    band: int
    vctrl: float
    icp_up: float
    icp_down: float
    pump_volts: np.ndarray
    pump_up: np.ndarray
    pump_down: np.ndarray
    charge: float
    detector_delay: float
    network: fits.FilterFit
    thresholds: tuple
    trim_step: float
    quarter_step: float


def fit(corner):
    """Every block fit that the start-up deck takes, at this corner."""
    target = fits.RATIO * corner.fref
    tuning = tuning_fit(corner, target)
    band, vctrl = lock_point(tuning, target, corner.vdd)
    icp_up, icp_down, volts, rising, falling = pump_curves(corner, vctrl)
    charge, detector_delay = fits.detector_fit(corner, vctrl, icp_up, icp_down)
    network = fits.filter_fit(corner, band, vctrl)
    return Fit(tuning, band, vctrl, icp_up, icp_down, volts, rising, falling, charge, detector_delay, network,
               vmon_thresholds(corner), skew_step(corner), skew_step(corner, QUARTER_TRIM_DECK, "quarter"))


def netlist(corner, fitted, tuning=None, delay=0.0):
    """The template deck filled with the fits.

    tuning, when given, replaces the fitted curves, and delay moves the
    reference and the reset release later.
    """
    vdd = corner.vdd
    tuning = tuning or fitted.tuning
    period = 1.0 / corner.fref
    pole = fitted.network.pole if math.isfinite(fitted.network.pole) else 250e6
    low_wide, low_narrow, high_narrow, high_wide = fitted.thresholds
    bands = np.arange(BANDS)
    values = dict(
        vdd=f"{vdd:g}", half_vdd=f"{vdd / 2:g}", first_edge=f"{FIRST_EDGE + delay:.6g}", edge=f"{REFERENCE_EDGE:g}",
        high_time=f"{period / 2 - REFERENCE_EDGE:.6g}", period=f"{period:.9g}",
        source_impedance=f"{REFERENCE_IMPEDANCE:g}", input_load=f"{INPUT_LOAD:g}", gate=f"{GATE:g}",
        release=f"{RELEASE + delay:.6g}", release_end=f"{RELEASE + delay + GATE:.6g}", controller=CONTROLLER,
        code_edge=f"{CODE_EDGE:g}", detector_delay=f"{fitted.detector_delay:.4g}", reset_delay=f"{RESET_DELAY:g}",
        pump_up=table_expression("vctrl", fitted.pump_volts, fitted.pump_up),
        pump_down=table_expression("vctrl", fitted.pump_volts, fitted.pump_down),
        net_current=f"{fitted.charge * corner.fref:.5g}", vsearch=f"{tuning.vsearch:.6g}",
        hold_resistance=f"{HOLD_RESISTANCE:g}", resistor=f"{fitted.network.r:.6g}", c1=f"{fitted.network.c1:.6g}",
        c2=f"{fitted.network.c2:.6g}", tune_resistor=f"{TUNE_RESISTOR:g}",
        tune_capacitor=f"{1 / (2 * math.pi * TUNE_RESISTOR * pole):.6g}",
        vlow=f"{RAIL_MARGIN:g}", vhigh=f"{vdd - RAIL_MARGIN:g}",
        centre=table_expression("index", bands, tuning.centres, 1e9),
        gain=table_expression("index", bands, tuning.gains, 1e9),
        bow=table_expression("index", bands, tuning.bows, 1e9), scale=f"{SCALE:d}",
        phase0=f"{PHASE0:g}", vcm=f"{vdd - SWING / 2:g}", swing=f"{SWING:g}",
        chain_ratio=f"{fits.RATIO // SCALE:d}", chain_high=f"{fits.RATIO // SCALE // 2:d}",
        chain_delay=f"{CHAIN_DELAY:g}", low_wide=f"{low_wide:.5g}", low_narrow=f"{low_narrow:.5g}",
        high_narrow=f"{high_narrow:.5g}", high_wide=f"{high_wide:.5g}", untrimmed=f"{UNTRIMMED:g}",
        trim_step=f"{fitted.trim_step:.5g}", quarter_untrimmed=f"{QUARTER_UNTRIMMED:g}",
        quarter_step=f"{fitted.quarter_step:.5g}", average_resistor=f"{AVERAGE_RESISTOR:g}",
        average_capacitor=f"{AVERAGE_CAPACITOR:g}", comparator_offset=f"{COMPARATOR_OFFSET:g}",
        ofs_step=f"{OFS_STEP:g}", xor_offset=f"{XOR_OFFSET:g}", xofs_step=f"{XOFS_STEP:g}",
        xor_start=f"{UNTRIMMED + XOR_OFFSET:g}")
    try:
        return DECK.read_text().format(**values)
    except (KeyError, IndexError, ValueError) as error:
        raise BenchError(f"{DECK.name} cannot be filled: {error}") from None


def run(corner, fitted, name, tuning=None, delay=0.0, until="done", close=False, rate_change=False):
    """One start-up run, stopped where the node until rises or RUN_TIME after reset release.

    until is done (lock with the trim done) or closed (hold's first fall).
    With close, the log also gives the time hold falls and an fb edge in the
    reference period before it, and a run to done gives the detector's
    flops at that time and their edges on either side. Returns the stop
    time, the value of until there, and the table sampled every OUTPUT_STEP
    up to the stop. With rate_change, a run that stops at done goes on through
    the write of CTRL.rate to the second lock, and its log gives the rate
    change's times.
    """
    if rate_change and until != "done":
        raise BenchError("a rate change follows only a run to done")
    osdi = compile_oscillator(corner.folder)
    compile_controller(corner.folder)
    saved = " ".join(COLUMNS[1:])
    saved_close = saved
    probes = []
    if close:
        saved_close = f"{saved} closed a_fb"
        probes = ["meas tran close_at when v(closed)=0.5 rise=1",
                  f"let before = close_at - {1 / corner.fref:.6g}",
                  "meas tran fb_close when v(a_fb)=0.5 rise=1 td=$&before",
                  "echo close $&close_at $&fb_close"]
    if close and until == "done":
        saved_close += " a_up a_dn"
        probes += [f"let window = close_at - {DETECTOR_WINDOW / corner.fref:.6g}"]
        for flop in ("up", "dn"):
            probes += [f"meas tran {flop}_at find v(a_{flop}) at=$&close_at",
                       f"meas tran {flop}_min min v(a_{flop}) from=$&window to=$&close_at",
                       f"meas tran {flop}_low min_at v(a_{flop}) from=$&window to=$&close_at",
                       f"meas tran {flop}_next when v(a_{flop})=0.5 rise=1 td=$&close_at"]
        probes += ["echo detector $&up_at $&dn_at $&up_min $&dn_min $&up_low $&dn_low $&up_next $&dn_next"]
    saved = saved_close if close else saved
    end = RELEASE + delay + RUN_TIME
    if rate_change:
        saved += " again a_we qcode"
        end += RATE_CHANGE_TIME
        probes += rate_change_probes()
    body = (netlist(corner, fitted, tuning, delay)
            + CONTROL
            + f"pre_osdi {osdi}\n"
            + f"save {saved}\n"
            + f"stop when v({until}) > 0.5\n"
            + f"tran {OUTPUT_STEP:g} {end:g} 0 {STEP:g}\n"
            + "let stop_time = time[length(time) - 1]\n"
            + f"let until_end = {until}[length({until}) - 1]\n"
            + "echo stopped $&stop_time $&until_end\n"
            + "".join(line + "\n" for line in probes)
            + f"linearize {' '.join(COLUMNS[1:])}\n"
            + f"wrdata {name}.txt {' '.join(COLUMNS[1:])}\n"
            + ".endc")
    table = corner.run(name, body, COLUMNS)
    return finish(corner.folder / f"{name}.log", table)


def rate_change_probes():
    """Control lines that run on from the first stop to the second lock and echo the rate change's times.

    delete all also drops the save list, which the running plot no longer
    reads.
    """
    return ["if until_end > 0.5",
            "delete all",
            "stop when v(again) > 0.5",
            "resume",
            "let again_time = time[length(time) - 1]",
            "let again_end = again[length(again) - 1]",
            "let quarter_code = qcode[length(qcode) - 1]",
            "meas tran write_at when v(a_we)=0.5 rise=1",
            "echo rate_change $&write_at $&again_time $&again_end $&quarter_code",
            "end"]


def rate_change(log, period, limit=RATE_CHANGE_TIME):
    """Time from the write of CTRL.rate to lock with the quarter-rate searches done, and the quarter code there.

    The write is taken at the rising clk edge in the middle of the write
    strobe, half a clk period (one reference period) after it rises.
    """
    found = re.findall(r"(?m)^rate_change((?:[ \t]+\S+){4})[ \t]*$", log.read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError(f"{log.name}: no rate change in the log")
    try:
        strobe, stop, again, code = (float(value) for value in found[0].split())
    except ValueError:
        raise BenchError(f"{log.name}: a rate change figure is not a number") from None
    if not again > 0.5:
        raise BenchError(f"no lock at quarter rate within {limit * 1e6:g} us of the rate change")
    elapsed = stop - (strobe + period)
    if not 0 < elapsed <= limit:
        raise BenchError(f"lock came back {elapsed * 1e6:.3f} us after the rate change")
    return elapsed, int(round(code))


def finish(log, table):
    """Stop time and done flag from the run's log, and the table cut at the stop time."""
    found = re.findall(r"(?m)^stopped\s+(\S+)\s+(\S+)\s*$", log.read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError(f"{log.name}: no stop time in the log")
    try:
        stop, done = (float(value) for value in found[0])
    except ValueError:
        raise BenchError(f"{log.name}: the stop time is not a number") from None
    # linearize fills the grid past the stop with zeros, from the stop itself on
    inside = table["time"] < stop
    if np.count_nonzero(inside) < 2:
        raise BenchError(f"{log.name}: fewer than two samples before the stop")
    return stop, done, {key: column[inside] for key, column in table.items()}


def lock_time(stop, done, release=RELEASE, limit=RUN_TIME):
    """Time from reset release to lock with the trim done, or a failure where the run never got there."""
    if not done > 0.5:
        raise BenchError(f"no lock with the trim done within {limit * 1e6:g} us of reset release")
    elapsed = stop - release
    if not 0 < elapsed <= limit * (1 + 1e-6):
        raise BenchError(f"the run stopped {elapsed * 1e6:.3f} us after reset release")
    return elapsed


def final_codes(table, sample=-1):
    """Band and signed trim code on one sample, the last unless given."""
    band = sum(int(round(table[f"a_band{bit}"][sample])) << bit for bit in range(4))
    return band, int(round(table["code"][sample]))


def startup(corner):
    fitted = fit(corner)
    stop, done, table = run(corner, fitted, "startup", rate_change=True)
    band, code = final_codes(table)
    tuning = fitted.tuning
    print(f"fit_band = {fitted.band}")
    print(f"fit_vctrl_v = {fitted.vctrl:.4f}")
    print(f"fit_kvco_mhz_per_v = {tuning.gains[fitted.band] / 1e6:.2f}")
    print(f"icp_up_ua = {fitted.icp_up * 1e6:.2f}")
    print(f"icp_down_ua = {fitted.icp_down * 1e6:.2f}")
    print(f"net_charge_fc = {fitted.charge * 1e15:.3f}")
    print(f"r_kohm = {fitted.network.r / 1e3:.3f}")
    print(f"c1_pf = {fitted.network.c1 * 1e12:.3f}")
    print(f"c2_pf = {fitted.network.c2 * 1e12:.4f}")
    print(f"vmon_low_v = {fitted.thresholds[0]:.4f}")
    print(f"vmon_high_v = {fitted.thresholds[3]:.4f}")
    print(f"vmon_narrow_low_v = {fitted.thresholds[1]:.4f}")
    print(f"vmon_narrow_high_v = {fitted.thresholds[2]:.4f}")
    print(f"trim_step_deg = {fitted.trim_step:.4f}")
    print(f"band = {band}")
    print(f"trim_code = {code}")
    print(f"trim_null_code = {-UNTRIMMED / fitted.trim_step:.2f}")
    print(f"xofs_code = {int(round(table['xofs_code'][-1]))}")
    print(f"lock_time_us = {lock_time(stop, done) * 1e6:.3f}")
    elapsed, quarter_code = rate_change(corner.folder / "startup.log", 1.0 / corner.fref)
    print(f"quarter_trim_step_deg = {fitted.quarter_step:.4f}")
    print(f"quarter_trim_code = {quarter_code}")
    print(f"quarter_trim_null_code = {-QUARTER_UNTRIMMED / fitted.quarter_step:.2f}")
    print(f"rate_change_us = {elapsed * 1e6:.3f}")


def shifted(tuning, steps):
    """The curves with every band's centre moved by steps of the mean band spacing, up for steps > 0."""
    centres = np.asarray(tuning.centres, dtype=float)
    spacing = np.mean(np.abs(centres[:-1] / centres[1:]))
    return replace(tuning, centres=centres * spacing ** steps)


def close_edges(log):
    """Time hold falls, and an fb edge in the reference period before it, from the log."""
    found = re.findall(r"(?m)^close\s+(\S+)\s+(\S+)\s*$", log.read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError(f"{log.name}: no close edges in the log")
    try:
        return tuple(float(value) for value in found[0])
    except ValueError:
        raise BenchError(f"{log.name}: a close edge is not a number") from None


def fb_offset(feedback, following, first_edge, period):
    """Time from a reference edge to the next fb edge, from one fb edge and the fb period.

    Reference edges cross half the supply half an edge after each start of
    the source's rise, first_edge + k period.
    """
    if period <= 0 or following <= 0:
        raise BenchError("the periods must be positive")
    return (feedback + following - first_edge - REFERENCE_EDGE / 2) % period


def delay_for(offset, wanted, period, ratio):
    """Reference delay that moves fb's offset after the reference edge at close to wanted.

    The delay also stretches the reset band's stretch of the oscillator's
    phase, so fb moves ratio times the delay against the reference, where
    ratio is the reset band's frequency over the close band's.
    """
    if not 0 < wanted < period or ratio <= 0:
        raise BenchError("the wanted offset must lie inside one period, with a positive ratio")
    return ((offset - wanted) % period) / ratio


def detector_error(period, up_at, dn_at, up_min, dn_min, up_low, dn_low, up_next, dn_next):
    """The detector's state when hold falls, and the phase error of that cycle in reference periods.

    A flop set at the close rose just after the last time it was low within
    the window before it, and the cycle ends when the other flop rises. With
    neither or both set, the next cycle counts. The error is positive when
    the reference edge comes first, so the pump runs up.
    """
    values = (period, up_at, dn_at, up_min, dn_min, up_low, dn_low, up_next, dn_next)
    if not all(math.isfinite(value) for value in values) or period <= 0:
        raise BenchError("a detector edge is missing or not finite")
    up = up_at > 0.5
    down = dn_at > 0.5
    if up and not down:
        if up_min > 0.5:
            raise BenchError(f"up was set for {DETECTOR_WINDOW} reference periods or more at the close")
        return "up", (dn_next - up_low) / period
    if down and not up:
        if dn_min > 0.5:
            raise BenchError(f"dn was set for {DETECTOR_WINDOW} reference periods or more at the close")
        return "down", -(up_next - dn_low) / period
    return "reset" if up else "idle", (dn_next - up_next) / period


def detector_values(log):
    """The eight detector figures that a case run echoes."""
    found = re.findall(r"(?m)^detector((?:[ \t]+\S+){8})[ \t]*$", log.read_text(errors="replace"))
    if len(found) != 1:
        raise BenchError(f"{log.name}: no detector line in the log")
    try:
        return [float(value) for value in found[0].split()]
    except ValueError:
        raise BenchError(f"{log.name}: a detector figure is not a number") from None


def state_codes(table):
    """Sequencer state on every sample."""
    return sum(np.rint(table[f"a_state{bit}"]).astype(int) << bit for bit in range(4))


def case_row(name, steps, wanted, offset, band, detector, stop, done, delay, closed, table):
    """One line of the cases' table, from a run to lock or to its end."""
    state, error = detector
    after = table["time"] > closed
    locked = done > 0.5
    final_band, code = final_codes(table)
    return {
        "case": name, "curve_shift_steps": f"{steps:g}", "wanted_fb_offset_period": f"{wanted:g}",
        "band_at_close": band, "fb_offset_period": f"{offset:.3f}", "detector_at_close": state,
        "detector_error_period": f"{error:+.3f}", "locked": int(locked),
        "lock_time_us": f"{(stop - RELEASE - delay) * 1e6:.3f}" if locked else "",
        "retry": int(bool(np.any(state_codes(table) == RETRY_STATE))), "final_band": final_band,
        "trim_code": code, "xofs_code": int(round(table["xofs_code"][-1])),
        "vctrl_min_v": f"{np.min(table['vctrl'][after]):.3f}", "vctrl_max_v": f"{np.max(table['vctrl'][after]):.3f}",
        "vctrl_lock_v": f"{table['vctrl'][-1]:.3f}" if locked else "",
    }


def write_cases(path, rows, corner):
    """The cases' table, its first line naming the target and the run that made it."""
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write(f"# make startup-cases (python3 -m dawnquad.startup cases): behavioural model fitted at "
                     f"{corner.name}, {corner.fref / 1e6:g} MHz\n")
        writer = csv.DictWriter(handle, fieldnames=CASE_FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def cases(corner, table_path=CASES_CSV):
    """Start-up with the fitted curves, and shifted half a step either way, with fb near one period from the reference at close.

    Returns the number of cases that did not lock within RUN_TIME.
    """
    fitted = fit(corner)
    period = 1.0 / corner.fref
    target = fits.RATIO * corner.fref
    rows = []
    for steps in CASE_SHIFTS:
        tuning = shifted(fitted.tuning, steps)
        label = "fitted" if steps == 0 else f"{'up' if steps > 0 else 'down'}_{abs(steps):g}".replace(".", "p")
        # The table's last sample before the close can still hold the band
        # that the search's last step replaces, so the delay below is only
        # near the wanted one. Each case reads its own offset and band.
        _, _, table = run(corner, fitted, f"close_{label}", tuning, until="closed", close=True)
        _, feedback = close_edges(corner.folder / f"close_{label}.log")
        band = final_codes(table)[0]
        ratio = tuning.centres[RESET_BAND] / tuning.centres[band]
        following = fits.RATIO / tuning.centres[band]
        offset = fb_offset(feedback, following, FIRST_EDGE, period)
        print(f"{label}: fb about {offset / period:.3f} period after the reference at the close")
        for wanted in CASE_OFFSETS:
            delay = delay_for(offset, wanted * period, period, ratio)
            name = f"case_{label}_{int(round(wanted * 100))}"
            stop, done, table = run(corner, fitted, name, tuning, delay, close=True)
            log = corner.folder / f"{name}.log"
            closed, feedback_case = close_edges(log)
            after = np.nonzero(table["time"] > closed + AFTER_CLOSE)[0]
            if len(after) == 0:
                raise BenchError(f"{name} stops before the loop has run after the close")
            band_case = final_codes(table, after[0])[0]
            following = fits.RATIO / tuning.centres[band_case]
            offset_case = fb_offset(feedback_case, following, FIRST_EDGE + delay, period) / period
            detector = detector_error(period, *detector_values(log))
            row = case_row(name, steps, wanted, offset_case, band_case, detector, stop, done, delay, closed, table)
            rows.append(row)
            result = (f"lock_time_us = {row['lock_time_us']}" if row["locked"]
                      else f"no lock within {RUN_TIME * 1e6:g} us")
            print(f"{name}: band {band_case} at close, "
                  f"{(tuning.centres[band_case] / target - 1) * 100:+.3f} % from the target, "
                  f"fb {offset_case:.3f} period after the reference, "
                  f"detector {detector[0]} with {detector[1]:+.3f} period, {result}, retry {row['retry']}, "
                  f"band {row['final_band']}, trim {row['trim_code']}, xofs {row['xofs_code']}")
    write_cases(table_path, rows, corner)
    return sum(1 for row in rows if not row["locked"])


def environment(run_folder, folder):
    """The variables that signoff gives a run, from its run folder OUT/spec/BENCH/RUN, working in folder.

    ngspice loads the kit's compiled models through the .spiceinit that
    signoff leaves in OUT/spice.
    """
    run_folder = Path(run_folder).resolve()
    header = run_folder / "header.spice"
    netlist = run_folder / "cells.spice"
    if not header.exists() or not netlist.exists():
        raise BenchError(f"{run_folder} holds no header.spice and cells.spice")
    init = run_folder.parents[2] / "spice"
    if not (init / ".spiceinit").exists():
        raise BenchError(f"no .spiceinit in {init}")
    text = header.read_text(errors="replace")
    found = {}
    for name in ("vdd", "fref_mhz"):
        values = re.findall(rf"(?m)^\.param\s+{name}\s*=\s*(\S+)\s*$", text)
        if len(values) != 1:
            raise BenchError(f"{header}: no single .param {name}")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise BenchError(f"{header}: .param {name} is not a number") from None
    title = re.match(r"\*\s*(\S+)", text)
    if not title:
        raise BenchError(f"{header}: no corner name on its first line")
    return {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
            "SIGNOFF_VDD": f"{found['vdd']:g}", "SIGNOFF_FREF_MHZ": f"{found['fref_mhz']:g}",
            "SIGNOFF_CORNER": title.group(1), "SPICE_USERINIT_DIR": str(init)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up cases of the behavioural loop, outside CI")
    parser.add_argument("mode", choices=["cases"])
    parser.add_argument("--run", help="signoff run folder whose header and blocks to take, in place of $SIGNOFF_*")
    parser.add_argument("--folder", default=str(ROOT / "build" / "startup_cases"), help="working folder with --run")
    parser.add_argument("--csv", default=str(CASES_CSV), help="table of the cases")
    arguments = parser.parse_args(argv)
    try:
        if arguments.run:
            Path(arguments.folder).mkdir(parents=True, exist_ok=True)
            os.environ.update(environment(arguments.run, Path(arguments.folder).resolve()))
        missed = cases(Corner(os.environ), Path(arguments.csv))
    except (BenchError, wf.MeasurementError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    if missed:
        print(f"{missed} cases did not lock", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
