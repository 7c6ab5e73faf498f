"""Closed-loop benches of the transistor PLL: loop and lock_short.

Run by signoff as a command bench (python3 -m dawnquad.bench MODE). Every
run takes the corner's models from $SIGNOFF_HEADER and the blocks from
$SIGNOFF_NETLIST, and works in $SIGNOFF_DIR.

Each mode first finds the band and control voltage that put the oscillator
at 32 times the reference, on the oscillator with its divider load, the way
the controller's band search would. In the loop mode, short runs of the
whole loop then place reference edges in step with the feedback through the
dividers' start-up, and the last of them leads the feedback by the wanted
phase error. lock_short takes its two edges from a single start run and
checks them in its own run, and falls back to the start runs where they
miss. The long run follows. Where the locked limits ask for the power at
quarter rate, lock_short repeats its long run with rate high.

The loop mode makes two whole-loop runs side by side, each from its own
preset and in its own folder: the phase step, as long after it as the model
comparison runs, and the lock error, from a start at the static offset.
"""

import argparse
import os
import resource
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from dawnquad import controller_power, soa
from dawnquad import waveform as wf
from dawnquad.deck import (CONTROL, OSCILLATOR, REFERENCE_EDGE, REFERENCE_IMPEDANCE, ROOT, SOURCE_EDGE, STEP,
                           BenchError, Corner, kick, levels, supplies)

LOCK_WINDOW = 40
# the model comparison runs this long after its own step
STEP_TIME = 0.25e-6
LOOP_LATE = 110e-12
# The lock window starts this many reference cycles after the lock run's
# start. At typical the start lay 3.5 ps from the loop's own mean offset,
# and about 0.4 ps of that was left at cycle 20. The lock run then lasts no
# longer than the step run.
SETTLING_CYCLES = 20
SHORT_LATE = 50e-12
MAX_START_RUNS = 6
PRESET_TOLERANCE = 2e-4
# the sweep's window starts here too, once the tank's amplitude has built up
EARLY_START = 2e-9
EARLY_WINDOW = 1e-9
# lock_short's start run measures from 1.5 ns, as the sweep does, since its
# first feedback edge can come before 3 ns
SHORT_EARLY_START = 1.5e-9
SHORT_EARLY_WINDOW = 0.5e-9
PLACE_TOLERANCE = 10e-12
SHORT_CYCLES = 10
# the terminal-voltage window must start and end on the measured reference edges
WINDOW_TOLERANCE = 1e-12
BANDS = 16
# rows from the locked limits and the project's own
ROW_FILES = (ROOT / "signoff" / "dawnquad.limits.toml", ROOT / "signoff" / "dawnquad.toml")
QUARTER_POWER = "lock_short.power_quarter_mw"
IP_POWER = {"half": "lock_short.ip_power_mw", "quarter": "lock_short.ip_power_quarter_mw"}
# bands swept first at vsearch, for the search's first estimate
FIRST_BANDS = (0, 5, 10, 15)


class StartMissed(BenchError):
    """A start that cannot be predicted from one start run."""


OSCILLATOR_LOAD = OSCILLATOR + """xref_in ref ref_buf clk vdd vss ref_in
cw_ref_buf ref_buf vss 10f
cw_clk clk vss 30f
"""


def oscillator_sweep(corner, points, stop=3e-9):
    """Oscillator frequency at each (band, vctrl), with qdiv as its load.

    The same deck times the reference buffer, from the start of the source's
    edge to ref_buf, for placing the reference edge. Returns the frequencies
    and that delay.
    """
    vdd = corner.vdd
    runs = []
    for k, (band, vctrl) in enumerate(points):
        alters = [f"alter vband{bit} dc={vdd * ((band >> bit) & 1):g}" for bit in range(4)]
        alters.append(f"alter vvctrl dc={vctrl:g}")
        runs.append("\n".join(alters) + f"""
tran {STEP:g} {stop:g} 0 {STEP:g}
let tank = v(tank_p) - v(tank_n)
wrdata point{k}.txt tank v(ref_buf)
""")
    body = (supplies(vdd) + levels(vdd, 0) + "\nvvctrl vctrl 0 0.6\n" + OSCILLATOR_LOAD
            + f"vsource source 0 pulse(0 {vdd:g} {SOURCE_EDGE:g} {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} 1n 2n)\n"
            + f"rsource source ref {REFERENCE_IMPEDANCE:g}\n"
            + kick("", vdd)
            + CONTROL
            + "\n".join(runs) + "\nwrdata sweep.txt v(ref)\n.endc")
    corner.run("sweep", body, ["time"])
    frequencies = []
    delay = None
    for k in range(len(points)):
        table = wf.read_table(corner.folder / f"point{k}.txt", ["time", "tank", "v(ref_buf)"])
        time = table["time"]
        frequencies.append(wf.frequency(time, table["tank"], 0.0, start=stop / 2))
        if delay is None:
            buffered = wf.crossings(time, table["v(ref_buf)"], vdd / 2, "rise")
            delay = wf.edge_offsets(np.array([SOURCE_EDGE]), buffered)[0]
    return np.array(frequencies), delay


def solve(volts, frequencies, target, vdd):
    """vctrl at which the quadratic through the points gives target."""
    fit = np.polyfit(volts, frequencies, 2)
    roots = np.roots(fit - np.array([0, 0, target]))
    real = [r.real for r in roots if abs(r.imag) < 1e-9 and 0.2 < r.real < vdd - 0.2]
    if not real:
        raise BenchError(f"no vctrl gives {target / 1e9:.4f} GHz in this band")
    return float(min(real, key=lambda r: abs(r - volts[1])))


def nearest_band(corner, target, vsearch):
    """Band whose frequency at vsearch is nearest the target, and the reference buffer's delay.

    The bands' capacitors are binary-weighted, so 1/f^2 runs near a straight
    line in the code. A first sweep of FIRST_BANDS gives that line and the
    code that it puts at the target; the bands around it follow, and the
    search goes on a band at a time until two neighbouring bands bracket the
    target, or the end band nearest it is known to be the end of the range.
    Frequency falls as the code rises.
    """
    found, delay = oscillator_sweep(corner, [(band, vsearch) for band in FIRST_BANDS])
    known = dict(zip(FIRST_BANDS, found))
    slope, offset = np.polyfit(FIRST_BANDS, 1 / np.asarray(found) ** 2, 1)
    estimate = int(np.clip(round((1 / target ** 2 - offset) / slope), 0, BANDS - 1))
    wanted = [band for band in range(estimate - 1, estimate + 2) if 0 <= band < BANDS]
    for _ in range(BANDS):
        wanted = [band for band in wanted if band not in known]
        if wanted:
            frequencies, _ = oscillator_sweep(corner, [(band, vsearch) for band in wanted])
            known.update(zip(wanted, frequencies))
        bands = sorted(known)
        values = [known[band] for band in bands]
        if np.any(np.diff(values) >= 0):
            raise BenchError(f"the band frequencies do not fall with the code: {values}")
        if target >= known.get(0, -np.inf):
            return 0, delay
        if target <= known.get(BANDS - 1, np.inf):
            return BANDS - 1, delay
        for band in bands:
            if band + 1 in known and known[band] >= target >= known[band + 1]:
                nearer = band if known[band] - target <= target - known[band + 1] else band + 1
                return nearer, delay
        above = [band for band in bands if known[band] > target]
        below = [band for band in bands if known[band] < target]
        wanted = [max(above) + 1] if above else [min(below) - 1]
    raise BenchError("the band search did not end")


def band_fit(corner, target):
    """Band nearest the target at vsearch, its frequencies around vsearch, its gain, and the reference buffer's delay.

    Only the oscillator with its divider load and bias is simulated.
    """
    vsearch = corner.vdd / 2
    band, delay = nearest_band(corner, target, vsearch)
    volts = [vsearch - 0.15, vsearch, vsearch + 0.15]
    around, _ = oscillator_sweep(corner, [(band, v) for v in volts])
    gain = float(np.polyfit(volts, around, 1)[0])
    if gain == 0:
        raise BenchError("the oscillator does not tune")
    return band, volts, around, gain, delay


def preset(corner, target):
    """Band, vctrl and oscillator gain for the target, and the reference buffer's delay.

    The band is the one whose frequency at vsearch is nearest the target. The
    whole loop, held at vsearch, then gives the shift between the oscillator
    with its real loads and the sweep, which the vctrl solution takes out.
    """
    vdd = corner.vdd
    band, volts, around, gain, delay = band_fit(corner, target)
    held = corner.run("hold", loop_body(corner, "hold", band, vdd / 2, [], 6e-9, hold=1), COLUMNS)
    shift = wf.frequency(held["time"], held["tank"], 0.0, start=2e-9) - around[1]
    vctrl = solve(volts, around, target - shift, vdd)
    return band, vctrl, gain, delay, shift


def reference_source(vdd, edges, period, stop, extend):
    """Reference rising at each of edges, and with extend every period after them until stop, as PWL."""
    if not edges:
        return "vsource source 0 0\n"
    rises = list(edges)
    while extend and rises[-1] + period < stop:
        rises.append(rises[-1] + period)
    points = []
    for rise in rises:
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + REFERENCE_EDGE, vdd), (fall, vdd), (fall + REFERENCE_EDGE, 0.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"vsource source 0 pwl(0 0 {text})\n"


def loop_body(corner, name, band, vctrl, edges, stop, hold=0, extend=False, rate=0, saved=(), measures=""):
    """The whole IP with lane loads, started at vctrl with the detector cleared.

    saved adds vectors to the save list, and measures adds control lines
    after the run's table is written.

    The detector's reset loop has a balanced operating point with both hold
    nodes near vdd/2 and both outputs high, which a transient from that
    point never leaves. Its hold nodes start high, as after a reset. div2's
    master latch starts set apart, as qdiv's does, because from its balanced
    point it needs about 3 ns of qdiv's full swing at ss, 125 C and 1.14 V
    before it divides, and fb then misses the start run.
    """
    vdd = corner.vdd
    lanes = "\n".join(f"xlane_{pin} {pin} far_{pin} vss lane_load" for pin in ("i_p", "i_n", "q_p", "q_n"))
    return (supplies(vdd) + levels(vdd, band, hold, rate=rate) + "\n"
            + reference_source(vdd, edges, 1.0 / corner.fref, stop, extend)
            + f"rsource source ref {REFERENCE_IMPEDANCE:g}\n"
            + "xdut ref iref i_p i_n q_p q_n clk fb dec low high band3 band2 band1 band0 "
            + "trim5 trim4 trim3 trim2 trim1 trim0 qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 "
            + "hold chop swap short ofs4 ofs3 ofs2 ofs1 ofs0 xofs4 xofs3 xofs2 xofs1 xofs0 qed_en pd vss rate "
            + "vdd vss dawnquad\n"
            + lanes + "\n"
            + f".ic v(xdut.vctrl)={vctrl:g} v(xdut.xlpf.n1)={vctrl:g}\n"
            + f".ic v(xdut.xpfd.up_hold)={vdd:g} v(xdut.xpfd.dn_hold)={vdd:g}\n"
            + kick("xdut.", vdd)
            + f".ic v(xdut.xdiv2.master_p)={vdd - 0.1:g} v(xdut.xdiv2.master_n)={vdd - 0.3:g}\n"
            + CONTROL
            + f"save {' '.join([SAVED, *saved])}\n"
            + f"tran {STEP:g} {stop:g} 0 {STEP:g}\n"
            + "let tank = v(xdut.tank_p) - v(xdut.tank_n)\n"
            + "let supply = -i(vvdd)\n"
            + f"wrdata {name}.txt tank v(xdut.ref_buf) v(fb) v(xdut.vctrl) supply\n"
            + measures
            + ".endc")


SAVED = "v(xdut.tank_p) v(xdut.tank_n) v(xdut.ref_buf) v(fb) v(xdut.vctrl) vvdd#branch"
COLUMNS = ["time", "tank", "v(xdut.ref_buf)", "v(fb)", "v(xdut.vctrl)", "supply"]


def start_run(corner, band, vctrl, target, gain):
    """The first start run, with no reference, and vctrl corrected by what it shows.

    Until the first feedback edge the pump is idle, so the tank runs at the
    whole loop's own frequency at vctrl. Where that is more than
    PRESET_TOLERANCE off the target, vctrl is corrected by the gain and the
    run made again, once. Returns vctrl and the run's table.
    """
    stop = 1.6 / corner.fref
    table = corner.run("start0", loop_body(corner, "start0", band, vctrl, [], stop), COLUMNS)
    found = wf.crossings(table["time"], table["v(fb)"], corner.vdd / 2, "rise")
    if len(found) == 0:
        raise BenchError(f"no feedback edge before {stop * 1e9:.2f} ns")
    if found[0] >= EARLY_START + EARLY_WINDOW:
        early = wf.frequency(table["time"], table["tank"], 0.0, start=EARLY_START, stop=found[0])
        if abs(early / target - 1) > PRESET_TOLERANCE:
            vctrl += (target - early) / gain
            table = corner.run("start0", loop_body(corner, "start0", band, vctrl, [], stop), COLUMNS)
    return vctrl, table


def place_reference(corner, band, vctrl, late, buffer_delay, first=None):
    """Reference edges in step with the feedback through start-up, then one late step.

    The dividers start from their operating point while the oscillator
    builds up, so the first feedback periods are irregular. Each short run
    adds a reference edge aligned with the next feedback edge, until two
    feedback periods in a row are 32 oscillator cycles long. The last edge
    then leads the next feedback edge, one regular period on, by late, and
    the reference runs at its own period from there. Returns the edges and
    the oscillator frequency that the last regular period gives. first,
    when given, is the table of the first run, which has no reference.
    """
    regular = 1.0 / corner.fref
    edges = []
    feedback = []
    for attempt in range(MAX_START_RUNS):
        stop = (feedback[-1] if feedback else 0.0) + 1.6 * regular
        if attempt == 0 and first is not None:
            table = first
        else:
            table = corner.run(f"start{attempt}", loop_body(corner, f"start{attempt}", band, vctrl, edges, stop),
                               COLUMNS)
        found = wf.crossings(table["time"], table["v(fb)"], corner.vdd / 2, "rise")
        later = found[found > (feedback[-1] + 0.2 * regular if feedback else 0.0)]
        if len(later) == 0:
            raise BenchError(f"no feedback edge before {stop * 1e9:.2f} ns")
        feedback.append(later[0])
        edge = later[0] - buffer_delay
        if edge < 0.05e-9:
            raise BenchError(f"the first feedback edge at {later[0] * 1e12:.0f} ps comes too early to lead")
        edges.append(edge)
        intervals = np.diff(feedback)
        if len(intervals) >= 2 and np.all(np.abs(intervals[-2:] / regular - 1) < 0.01):
            edges.append(feedback[-1] + intervals[-1] - late - buffer_delay)
            return edges, 32 / intervals[-1]
    raise BenchError(f"feedback still irregular after {MAX_START_RUNS} start runs: {np.diff(feedback)}")


def closed_loop(corner, late, run_time, late_at=None, probe=None):
    """Preset, place the reference, run, and return the measured edges.

    vctrl is first corrected from the start run with no reference. Where
    the regular feedback period of the start runs still shows the
    oscillator more than PRESET_TOLERANCE off, vctrl is corrected by the
    measured gain and the reference placed again, once. late_at, where
    given, takes the corner, band and corrected vctrl and gives late in
    its place. probe, where given, takes the placed edges and gives the
    final run's extra saves and measures.
    """
    target = 32 * corner.fref
    band, vctrl, gain, buffer_delay, shift = preset(corner, target)
    vctrl, first = start_run(corner, band, vctrl, target, gain)
    if late_at is not None:
        late = late_at(corner, band, vctrl)
    edges, running = place_reference(corner, band, vctrl, late, buffer_delay, first)
    if abs(running / target - 1) > PRESET_TOLERANCE:
        vctrl += (target - running) / gain
        edges, running = place_reference(corner, band, vctrl, late, buffer_delay)
    extra = probe(edges) if probe is not None else {}
    result = placed_run(corner, band, vctrl, edges, run_time, **extra)
    result.update(gain=gain, shift=shift, running=running, late=late)
    return result


def placed_run(corner, band, vctrl, edges, run_time, rate=0, name="loop", saved=(), measures=""):
    """The whole loop from vctrl with the reference at edges, then at its own period for run_time."""
    stop = edges[-1] + run_time
    body = loop_body(corner, name, band, vctrl, edges, stop, extend=True, rate=rate, saved=saved, measures=measures)
    table = corner.run(name, body, COLUMNS)
    time = table["time"]
    reference = wf.crossings(time, table["v(xdut.ref_buf)"], corner.vdd / 2, "rise")
    fb = wf.crossings(time, table["v(fb)"], corner.vdd / 2, "rise")
    tank = wf.crossings(time, table["tank"], 0.0, "rise")
    offsets = wf.edge_offsets(reference, fb)
    return dict(band=band, vctrl=vctrl, table=table, placed=len(edges), edges=edges, reference=reference, fb=fb,
                tank=tank, offsets=offsets)


def predicted_start(corner, late):
    """Band, vctrl, gain and two reference edges for a short run that starts in lock, from one start run.

    vctrl comes from the oscillator fit alone. The start run, with no
    reference, shows the whole loop's own frequency there before its first
    feedback edge, and that edge's time. vctrl is corrected by the gain,
    and the edge moved by the change of period, taking the phase as
    growing from time zero. The reference then rises once in step with
    that edge, and once a reference period on, late ahead of the next.
    """
    target = 32 * corner.fref
    band, volts, around, gain, buffer_delay = band_fit(corner, target)
    vctrl = solve(volts, around, target, corner.vdd)
    stop = 1.6 / corner.fref
    table = corner.run("start0", loop_body(corner, "start0", band, vctrl, [], stop), COLUMNS)
    found = wf.crossings(table["time"], table["v(fb)"], corner.vdd / 2, "rise")
    if len(found) == 0:
        raise BenchError(f"no feedback edge before {stop * 1e9:.2f} ns")
    first = found[0]
    if first < SHORT_EARLY_START + SHORT_EARLY_WINDOW:
        raise StartMissed(f"the first feedback edge at {first * 1e12:.0f} ps leaves too little time to measure "
                          "the oscillator before it")
    early = wf.frequency(table["time"], table["tank"], 0.0, start=SHORT_EARLY_START, stop=first)
    vctrl += (target - early) / gain
    first *= early / target
    edges = [first - buffer_delay, first + 1 / corner.fref - late - buffer_delay]
    return band, vctrl, gain, edges


def start_check(result, late, target):
    """Why a predicted start missed, or None where it holds.

    The edge in step must meet its feedback edge within PLACE_TOLERANCE,
    the late edge must lead its own by late within PLACE_TOLERANCE, and the
    oscillator must run within PRESET_TOLERANCE of the target before the
    first reference edge.
    """
    offsets, edges = result["offsets"], result["edges"]
    if len(offsets) < 2:
        return f"only {len(offsets)} reference edges"
    if abs(offsets[0]) > PLACE_TOLERANCE:
        return f"the feedback follows the first reference edge by {offsets[0] * 1e12:.1f} ps"
    if abs(offsets[1] - late) > PLACE_TOLERANCE:
        return f"the feedback follows the late reference edge by {offsets[1] * 1e12:.1f} ps"
    table = result["table"]
    early = wf.frequency(table["time"], table["tank"], 0.0, start=SHORT_EARLY_START, stop=edges[0])
    if abs(early / target - 1) > PRESET_TOLERANCE:
        return f"the oscillator starts at {early / 1e9:.5f} GHz"
    return None


def short_loop(corner, late, run_time, devices):
    """The whole loop started in lock from a predicted start, else from placed start runs.

    The final run also writes the largest voltage on each terminal pair of
    devices over the ten cycles.
    """
    try:
        band, vctrl, gain, edges = predicted_start(corner, late)
        result = placed_run(corner, band, vctrl, edges, run_time, **terminal_probe(corner, devices, edges))
        missed = start_check(result, late, 32 * corner.fref)
    except StartMissed as error:
        missed = str(error)
    if missed is None:
        result.update(gain=gain)
        return result
    print(f"The predicted start missed ({missed}), so the reference is placed by start runs.")

    return closed_loop(corner, late, run_time, probe=lambda edges: terminal_probe(corner, devices, edges))


def terminal_probe(corner, devices, edges):
    """Saved nodes and measures for the terminal voltages from the last placed edge through SHORT_CYCLES cycles."""
    (corner.folder / "soa.txt").unlink(missing_ok=True)
    rises = (len(edges), len(edges) + SHORT_CYCLES)
    saved, measures = soa.probe(devices, "xdut.ref_buf", corner.vdd / 2, rises, name="soa")
    return dict(saved=saved, measures=measures)


def whole_cycles(result, fref):
    """The run's reference edges and their offsets, less those in its last half period.

    The feedback edge of a reference edge that late may fall after the run's
    end, and its offset would then be taken to the edge before.
    """
    end = result["table"]["time"][-1] - 0.5 / fref
    kept = int(np.count_nonzero(result["reference"] < end))
    result.update(reference=result["reference"][:kept], offsets=result["offsets"][:kept])
    return result


def step_run(corner, late):
    """The whole loop from its preset through the phase step, for STEP_TIME after the step."""
    return whole_cycles(closed_loop(corner, late, STEP_TIME), corner.fref)


def lock_run(corner):
    """The whole loop started in lock at its static offset, for SETTLING_CYCLES and then the lock window.

    The start is the step run's, with the late edge at the static offset
    that pfd, cp and lpf give at the band and corrected vctrl. lock_short's
    predicted start is not used here: its vctrl, from the oscillator before
    the pump acts, came out 6.5 mV below the start runs' at typical, and
    C1 then took longer than the run to charge up to lock.
    """
    # spur imports fits, which imports this module
    from dawnquad.spur import static_offset

    run_time = (SETTLING_CYCLES + LOCK_WINDOW + 1) / corner.fref
    result = closed_loop(corner, None, run_time, lambda *start: static_offset(*start)[0])
    result.update(offset=result["late"])
    return whole_cycles(result, corner.fref)


def loop(corner, late, compare=None):
    """The phase step and the lock error as two whole-loop runs side by side.

    compare, where given, takes the step run's corner and result while the
    lock run goes on, so that no more than two ngspice processes run at once.
    """
    stepping, locking = corner.within("step"), corner.within("lock")
    with ThreadPoolExecutor(max_workers=2) as pool:
        pending = pool.submit(lock_run, locking)
        step = pool.submit(step_run, stepping, late).result()
        print(f"band = {step['band']}")
        print(f"vctrl_start_v = {step['vctrl']:.4f}")
        print(f"initial_error_ps = {step['offsets'][step['placed'] - 1] * 1e12:.2f}")
        if compare is not None:
            compare(stepping, step)
        lock = pending.result()

    start = lock["placed"] - 1
    settling = len(lock["offsets"]) - LOCK_WINDOW - 1 - start
    if settling < SETTLING_CYCLES:
        raise BenchError(f"the lock window starts {settling} reference cycles after the start, "
                         f"{SETTLING_CYCLES} needed")
    window = lock["offsets"][-LOCK_WINDOW - 1:]
    print(f"lock_band = {lock['band']}")
    print(f"lock_vctrl_start_v = {lock['vctrl']:.4f}")
    print(f"static_offset_ps = {lock['offset'] * 1e12:.2f}")
    print(f"lock_start_error_ps = {(lock['offsets'][start] - lock['offset']) * 1e12:.2f}")
    print(f"settling_cycles = {settling}")
    print(f"mean_offset_ps = {np.mean(window) * 1e12:.2f}")
    print(f"lock_error_ps = {wf.worst_deviation(window) * 1e12:.3f}")
    print(f"ratio = {wf.ratio(lock['tank'], lock['reference'], LOCK_WINDOW):.5f}")
    for name, folder in (("step", stepping), ("lock", locking)):
        cpu, wall = folder.spent["loop"]
        print(f"The {name} run took {cpu:.0f} CPU-s in {wall:.0f} s.")
    return step, lock


def supply_power(result, first, last, vdd):
    """Mean supply power in W between two times of a run."""
    table = result["table"]
    time = table["time"]
    inside = (time >= first) & (time <= last)
    current, stamps = table["supply"][inside], time[inside]
    charge = np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(stamps))
    return charge / (stamps[-1] - stamps[0]) * vdd


def asked(corner, figure):
    """Whether a row asks for figure at this corner and reference frequency."""
    rows = []
    for path in ROW_FILES:
        with open(path, "rb") as handle:
            rows += tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("figure") != figure or corner.name not in row.get("corners", []):
            continue
        wanted = row.get("at", {}).get("fref_mhz")
        if wanted is None or abs(wanted * 1e6 - corner.fref) < 1e3:
            return True
    return False


def quarter_power(corner, result, run_time):
    """Supply power at quarter rate over the same ten cycles as at half rate.

    The quarter-rate run repeats the half-rate one from the same band,
    vctrl and reference edges with rate high, so it starts in lock too.
    Its feedback must follow the first measured reference edge within
    PLACE_TOLERANCE of the half-rate run, or the run does not count.
    """
    start = result["placed"] - 1
    spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    quarter = placed_run(corner, result["band"], result["vctrl"], result["edges"], run_time, rate=1, name="quarter")
    spent = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - spent
    offsets, reference = quarter["offsets"], quarter["reference"]
    if len(reference) < start + SHORT_CYCLES + 1 or len(offsets) <= start:
        raise BenchError(f"quarter rate: only {len(reference)} reference edges")
    moved = offsets[start] - result["offsets"][start]
    if abs(moved) > PLACE_TOLERANCE:
        raise BenchError(f"quarter rate: the feedback moved by {moved * 1e12:.1f} ps against the half-rate run")
    print(f"At quarter rate the feedback follows the first measured edge {moved * 1e12:.2f} ps later than at half "
          f"rate. The quarter-rate run took {spent:.0f} CPU-s.")
    return supply_power(quarter, reference[start], reference[start + SHORT_CYCLES], corner.vdd)


def lock_short(corner, late):
    """Ten reference cycles from the first regular reference edge.

    The edges placed before it follow the dividers' start-up, so the ten
    cycles begin where the reference becomes periodic.
    """
    run_time = (SHORT_CYCLES + 0.5) / corner.fref
    devices = soa.deck_devices(corner, loop_body(corner, "loop", 0, corner.vdd / 2, [], run_time))
    result = short_loop(corner, late, run_time, devices)
    table, reference = result["table"], result["reference"]
    start = result["placed"] - 1
    if len(reference) < start + SHORT_CYCLES + 1:
        raise BenchError(f"only {len(reference)} reference edges")
    time = table["time"]
    first, last = reference[start], reference[start + SHORT_CYCLES]
    # What is left of the varactor channels' ripple at twice the oscillator
    # frequency still reaches vctrl, so each sample is its mean over the
    # last whole oscillator cycle that ends before the reference edge.
    before = 10e-12
    vctrl = [wf.mean_over_cycles(time, table["v(xdut.vctrl)"], result["tank"], edge - before)
             for edge in (first, last)]
    correction = (vctrl[1] - vctrl[0]) * np.sign(result["gain"])
    closing = reference[start + 1:start + SHORT_CYCLES + 1] - before
    ripple = wf.ripple(time, table["v(xdut.vctrl)"], result["tank"], closing)
    power = supply_power(result, first, last, corner.vdd)
    print(f"band = {result['band']}")
    print(f"initial_error_ps = {result['offsets'][start] * 1e12:.2f}")
    print(f"ratio = {wf.cycles_between(result['tank'], first, last) / SHORT_CYCLES:.5f}")
    print(f"correction_mv = {correction * 1e3:.3f}")
    print(f"ripple_mv = {ripple * 1e3:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    with_controller(corner, power, "half")

    # terminal voltages over the same ten cycles
    window, extremes = soa.read_probe(corner.folder / "soa.txt", devices)
    if max(abs(window[0] - first), abs(window[1] - last)) > WINDOW_TOLERANCE:
        raise BenchError(f"the terminal voltages were taken from {window[0] * 1e9:.4f} to {window[1] * 1e9:.4f} ns, "
                         f"not over the ten cycles from {first * 1e9:.4f} to {last * 1e9:.4f} ns")
    found = soa.count(devices, extremes)
    print(f"Over the ten cycles, {found.over} of the {len(devices)} MOS devices' terminal pairs are over their "
          f"limits, and {found.describe()}.")
    print(f"soa_devices_over = {found.over}")
    print(f"soa_margin_mv = {found.margin * 1e3:.1f}")
    for device, pair, volts, limit in found.listing:
        print(f"  {device} {pair} {volts:.3f} V, limit {limit:.3f} V")
    if asked(corner, QUARTER_POWER):
        quarter = quarter_power(corner, result, run_time)
        print(f"power_quarter_mw = {quarter * 1e3:.3f}")
        with_controller(corner, quarter, "quarter")


def with_controller(corner, power, rate):
    """The IP's power at one rate, the analog top's with dq_ctrl's own at typical added, where a row asks for it."""
    if not asked(corner, IP_POWER[rate]):
        return
    controller = controller_power.measure(corner.folder, corner.fref, rate)
    suffix = "" if rate == "half" else "_quarter"
    print(f"controller_power{suffix}_mw = {controller * 1e3:.3f}")
    print(f"ip_power{suffix}_mw = {(power + controller) * 1e3:.3f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["loop", "lock_short"])
    arguments = parser.parse_args(argv)
    try:
        corner = Corner(os.environ)
        if arguments.mode == "loop":
            loop(corner, LOOP_LATE)
        else:
            lock_short(corner, SHORT_LATE)
    except (BenchError, wf.MeasurementError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
