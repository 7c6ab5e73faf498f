"""Behavioural oscillator and divider chain around the transistor detector, pump and filter."""

import math
import subprocess
from dataclasses import dataclass

import numpy as np

from dawnquad import fits
from dawnquad import waveform as wf
from dawnquad.bench import STEP_TIME, reference_source
from dawnquad.deck import CONTROL, REFERENCE_IMPEDANCE, ROOT, BenchError, levels, supplies

OSCILLATOR_SOURCE = ROOT / "model" / "oscillator.va"
DIVIDED_SOURCE = ROOT / "model" / "oscillator_divider.va"
DECK = ROOT / "model" / "settle.sp"
COLUMNS = ["time", "v(ref_buf)", "v(fb)", "v(vctrl)"]
WIRES = ("ref", "ref_buf", "clk", "up", "dn", "vctrl", "fb", "ib_cp", "vsearch")

TUNING_DEGREE = 3
RAIL_MARGIN = 0.3
FILTER_RESISTOR = 2e3
DEFAULT_POLE = 250e6
CHAIN_TABLE = "chain_nodes.txt"
FIRST_EDGE = 13
PHASE0 = 0.75
# atanh(0.6): where fb's tanh edge passes 20 and 80 % of vdd
EDGE_ARGUMENT = 0.6931

# The model's fb edge is a smooth wave, so the step only bounds the time
# between edges. The mean offset is the slower to converge: at fast, 20 ps
# left it 1.7 ps from the rerun at 10 ps while the lock error agreed within
# 0.03 ps. Each run is checked against its rerun at half the step on both.
STEP = 10e-12
# The comparison runs at typical only, where 20 ps held the mean within
# 0.4 ps of its rerun, and it lies on the loop bench, the check's longest path.
COMPARE_STEP = 20e-12

LOCK_WINDOW = 40
SETTLE_TIME = 0.8e-6
LATE = 110e-12
SMALLEST_ERROR = 100e-12
COMPARE_TIME = STEP_TIME
COMPARED_CYCLES = 50
BEFORE_EDGE = 10e-12
HALF_STEP_LIMIT = 1e-12


@dataclass(frozen=True)
class Tuning:
    """Cubic tuning curve about vmid, in Hz, held flat outside vlow to vhigh."""
    vmid: float
    coefficients: tuple
    vlow: float
    vhigh: float

    @classmethod
    def fit(cls, volts, frequencies, vmid, vdd):
        volts = np.asarray(volts, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if volts.ndim != 1 or volts.shape != frequencies.shape or len(set(volts)) < 5:
            raise BenchError("the tuning curve needs five control voltages or more, each with a frequency")
        if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(frequencies))):
            raise BenchError("a tuning point is not finite")
        rising = np.polyfit(volts - vmid, frequencies, TUNING_DEGREE)[::-1]
        return cls(float(vmid), tuple(float(c) for c in rising), RAIL_MARGIN, vdd - RAIL_MARGIN)

    def __call__(self, vctrl):
        dv = np.clip(np.asarray(vctrl, dtype=float), self.vlow, self.vhigh) - self.vmid
        return sum(c * dv ** k for k, c in enumerate(self.coefficients))

    def slope(self, vctrl):
        dv = float(np.clip(vctrl, self.vlow, self.vhigh)) - self.vmid
        return sum(k * c * dv ** (k - 1) for k, c in enumerate(self.coefficients) if k)

    def parameters(self):
        f0, k1, k2, k3 = self.coefficients
        return (f"f0={f0:.10g} k1={k1:.10g} k2={k2:.10g} k3={k3:.10g} "
                f"vmid={self.vmid:.6g} vlow={self.vlow:.6g} vhigh={self.vhigh:.6g}")


@dataclass(frozen=True)
class Model:
    """What the behavioural oscillator and dividers take from the block fits."""
    band: int
    tuning: Tuning
    pole: float
    divider_delay: float
    fb_edge: float


def fitted_model(corner, band, vctrl, volts, frequencies, shift, delay=None):
    """Tuning curve, varactor filter pole, divider delay and fb edge of one band at the corner.

    The tuning points are those of the oscillator with qdiv as its load, so
    the whole loop's shift above them is added. The fb edge is timed on
    div8's output in the table that the divider delay run leaves behind.
    It matters: with a 40 ps ramp in place of div8's 110 ps the model
    settled 25 ps away from the transistor loop. A delay passed in comes
    from that run already made by this bench.
    """
    tuning = Tuning.fit(volts, np.asarray(frequencies) + shift, vctrl, corner.vdd)
    pole = varactor_pole(corner, band, vctrl)
    if delay is None:
        delay = fits.divider_delay(corner, band)
    chain = wf.read_table(corner.folder / CHAIN_TABLE, ["time", "fb"])
    start = chain["time"][-1] / 2
    edge = ramp(chain["time"], chain["fb"], corner.vdd, start)
    return Model(band, tuning, pole, delay, edge)


def ramp(time, value, vdd, start):
    """Length of a linear 0 to vdd ramp with the mean 20 to 80 % rise time of the edges after start."""
    low = wf.crossings(time, value, 0.2 * vdd, "rise")
    high = wf.crossings(time, value, 0.8 * vdd, "rise")
    high = high[high > start]
    rises = []
    for edge in high:
        before = low[low < edge]
        if len(before) == 0:
            raise BenchError(f"no 20 % crossing before the 80 % crossing at {edge * 1e9:.3f} ns")
        rises.append(edge - before[-1])
    if not rises:
        raise BenchError("no rising edge to time")
    return float(np.mean(rises)) / 0.6


def varactor_pole(corner, band, vctrl):
    """Pole in Hz from vctrl to the varactor channels, from an .ac of vco and coil at vctrl.

    Where the channels sit on vctrl itself, DEFAULT_POLE stands in.
    """
    node = fits.channel_node(corner)
    if node is None:
        return DEFAULT_POLE
    vdd = corner.vdd
    body = (supplies(vdd) + levels(vdd, band) + f"\nvvctrl vctrl 0 dc {vctrl:g} ac 1\n"
            + fits.instance(corner, "xbias", "bias") + fits.instance(corner, "xvco", "vco")
            + fits.instance(corner, "xcoil", "coil") + fits.top_wires("vctrl")
            + fits.control("ac dec 20 1meg 10g", f"let hr = real(v(xvco.{node}))",
                           f"let hi = imag(v(xvco.{node}))", "wrdata varactor.txt hr hi"))
    table = corner.run("varactor", body, ["frequency", "hr", "hi"])
    return fits.fit_pole(table["frequency"], table["hr"] + 1j * table["hi"])


def compile_oscillator(folder, source=OSCILLATOR_SOURCE):
    """OpenVAF's build of a Verilog-A model in folder, so each run uses the source it was given."""
    target = folder / f"{source.stem}.osdi"
    log = folder / f"openvaf_{source.stem}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["openvaf", str(source), "-o", str(target)],
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    if status != 0 or not target.exists():
        raise BenchError(f"openvaf exited {status}, see {log}")
    return target


def model_netlist(corner, model, vctrl):
    """The template deck with this corner's fitted values.

    fb's sharpness gives its tanh edge the 20 to 80 % time of a linear
    ramp fb_edge long, at the frequency that the model starts at.
    """
    vdd = corner.vdd
    capacitor = 1.0 / (2 * math.pi * FILTER_RESISTOR * model.pole)
    rise = 0.6 * model.fb_edge
    if rise <= 0:
        raise BenchError(f"an fb edge of {model.fb_edge * 1e12:.1f} ps cannot be drawn")
    period = fits.RATIO / model.tuning(vctrl)
    sharpness = 2 * EDGE_ARGUMENT * period / (2 * math.pi * rise)
    values = dict(vdd=f"{vdd:g}", vctrl=f"{vctrl:.6g}",
                  tuning=model.tuning.parameters(), phase0=f"{PHASE0:g}",
                  ratio=f"{fits.RATIO:d}", delay=f"{model.divider_delay:.6g}", first=f"{FIRST_EDGE:d}",
                  sharpness=f"{sharpness:.6g}",
                  resistor=f"{FILTER_RESISTOR:g}", capacitor=f"{capacitor:.6g}")
    try:
        return DECK.read_text().format(**values)
    except (KeyError, IndexError, ValueError) as error:
        raise BenchError(f"{DECK.name} cannot be filled: {error}") from None


def body(corner, model, osdi, vctrl, edges, step, stop, name):
    """Deck body of one run: reference source, blocks, model and a transient at maximum step step."""
    return (supplies(corner.vdd)
            + reference_source(corner.vdd, edges, 1.0 / corner.fref, stop, extend=bool(edges))
            + f"rsource source ref {REFERENCE_IMPEDANCE:g}\n"
            + model_netlist(corner, model, vctrl)
            + fits.top_wires(*WIRES)
            + CONTROL
            + f"pre_osdi {osdi}\n"
            + f"save {' '.join(COLUMNS[1:])}\n"
            + f"tran {step:g} {stop:g} 0 {step:g}\n"
            + f"wrdata {name}.txt {' '.join(COLUMNS[1:])}\n"
            + ".endc")


def first_feedback(corner, model, osdi, vctrl, step):
    """Time of the model's first fb edge at the detector, from a run that stops just past it.

    No reference edge comes before it, so vctrl holds still and the main
    runs, which share the start, see the same edge.
    """
    stop = (FIRST_EDGE + 1) / model.tuning(vctrl) + model.divider_delay + 0.3e-9
    table = corner.run("first", body(corner, model, osdi, vctrl, [], step, stop, "first"), COLUMNS)
    edges = wf.crossings(table["time"], table["v(fb)"], corner.vdd / 2, "rise")
    if len(edges) != 1:
        raise BenchError(f"{len(edges)} fb edges before {stop * 1e9:.2f} ns, expected one")
    return float(edges[0])


def run_pair(corner, jobs):
    """The decks one after the other, their tables in the order given.

    signoff already runs eight benches at once, and in the loop bench the
    lock run goes on beside these, so a further ngspice would load the
    machine past its cores and slow the whole-loop runs, the longest, past
    their time-out.
    """
    return [corner.run(name, text, COLUMNS) for name, text in jobs]


def phase_errors(corner, table):
    """Offset of fb from each reference edge at the detector, positive when fb is late.

    Reference edges in the last half period are left out, since their fb
    edge may fall after the run's end.
    """
    time = table["time"]
    reference = wf.crossings(time, table["v(ref_buf)"], corner.vdd / 2, "rise")
    reference = reference[reference < time[-1] - 0.5 / corner.fref]
    fb = wf.crossings(time, table["v(fb)"], corner.vdd / 2, "rise")
    return wf.edge_offsets(reference, fb)


def step_pair(corner, model, osdi, vctrl, edges, step, stop, name):
    """The run at step and its rerun at half that step, one after the other; their phase errors."""
    jobs = [(name, body(corner, model, osdi, vctrl, edges, step, stop, name)),
            (f"{name}_half", body(corner, model, osdi, vctrl, edges, step / 2, stop, f"{name}_half"))]
    return [phase_errors(corner, table) for table in run_pair(corner, jobs)]


def print_model(model, vctrl):
    print(f"model_band = {model.band}")
    print(f"model_vctrl_start_v = {vctrl:.4f}")
    print(f"model_f_start_ghz = {model.tuning(vctrl) / 1e9:.5f}")
    print(f"model_kvco_mhz_per_v = {model.tuning.slope(vctrl) / 1e6:.2f}")
    print(f"model_pole_mhz = {model.pole / 1e6:.1f}")
    print(f"model_divider_delay_ns = {model.divider_delay * 1e9:.4f}")
    print(f"model_fb_edge_ps = {model.fb_edge * 1e12:.1f}")


def check_half_step(difference):
    if not difference < HALF_STEP_LIMIT:
        raise BenchError(f"halving the step moves the figure by {difference * 1e12:.2f} ps, "
                         f"{HALF_STEP_LIMIT * 1e12:g} ps or more")


def settle(corner):
    """Settling of the model loop from a phase step at the fitted lock point."""
    oscillator, delay = fits.chained_oscillator_fit(corner, corner.fref)
    model = fitted_model(corner, oscillator.band, oscillator.vctrl, oscillator.volts,
                         oscillator.frequencies, oscillator.shift, delay)
    osdi = compile_oscillator(corner.folder, DIVIDED_SOURCE)
    vctrl = oscillator.vctrl
    fb = first_feedback(corner, model, osdi, vctrl, STEP)
    first = fb - LATE - oscillator.buffer_delay
    errors = step_pair(corner, model, osdi, vctrl, [first], STEP, first + SETTLE_TIME, "settle")

    figures = []
    for offsets in errors:
        if len(offsets) < LOCK_WINDOW + 10:
            raise BenchError(f"only {len(offsets)} reference edges")
        if offsets[0] < SMALLEST_ERROR:
            raise BenchError(f"the run starts {offsets[0] * 1e12:.1f} ps late, "
                             f"less than {SMALLEST_ERROR * 1e12:g} ps")
        window = offsets[-LOCK_WINDOW - 1:]
        figures.append((offsets[0], np.mean(window), wf.worst_deviation(window)))
    (initial, mean, error), (initial_half, mean_half, error_half) = figures
    difference = abs(error - error_half)
    drift = abs(mean - mean_half)
    print_model(model, vctrl)
    print(f"initial_error_ps = {initial * 1e12:.2f}")
    print(f"initial_error_half_step_ps = {initial_half * 1e12:.2f}")
    print(f"mean_offset_ps = {mean * 1e12:.2f}")
    print(f"lock_error_ps = {error * 1e12:.3f}")
    print(f"lock_error_half_step_ps = {error_half * 1e12:.3f}")
    print(f"half_step_diff_ps = {difference * 1e12:.3f}")
    print(f"mean_offset_half_step_ps = {mean_half * 1e12:.2f}")
    print(f"mean_half_step_diff_ps = {drift * 1e12:.3f}")
    check_half_step(difference)
    check_half_step(drift)


def compare(corner, result):
    """The model from the transistor run's step, and the largest difference of their phase errors.

    The model starts at the band, the fitted curve about the transistor
    run's preset vctrl and the vctrl that run held just before its step.
    Its reference source runs as far ahead of its own first fb edge as the
    transistor run's did, so both steps reach the detector alike. The model
    runs COMPARE_TIME, through the settling, at COMPARE_STEP and at half of it.
    """
    table = result["table"]
    step = result["placed"] - 1
    transistor = result["offsets"][step:]
    if len(transistor) < 2 or transistor[0] == 0:
        raise BenchError("the transistor run has no phase step to compare")
    reference = result["reference"][step]
    vctrl = wf.mean_over_cycles(table["time"], table["v(xdut.vctrl)"], result["tank"], reference - BEFORE_EDGE)

    volts = result["vctrl"] + np.asarray(fits.LOCK_OFFSETS)
    frequencies = fits.band_frequencies(corner, result["band"], volts)
    model = fitted_model(corner, result["band"], result["vctrl"], volts, frequencies, result["shift"])
    osdi = compile_oscillator(corner.folder, DIVIDED_SOURCE)
    lead = reference + transistor[0] - result["edges"][-1]
    first = first_feedback(corner, model, osdi, vctrl, COMPARE_STEP) - lead
    errors = step_pair(corner, model, osdi, vctrl, [first], COMPARE_STEP, first + COMPARE_TIME, "compare")

    full, half = (agreement(offsets, transistor) for offsets in errors)
    print_model(model, vctrl)
    print(f"model_initial_error_ps = {errors[0][0] * 1e12:.2f}")
    print(f"compared_cycles = {min(len(errors[0]), len(transistor))}")
    print(f"agreement_pct = {full:.2f}")
    print(f"agreement_half_step_pct = {half:.2f}")
    difference = abs(full - half) / 100 * abs(transistor[0])
    print(f"half_step_diff_ps = {difference * 1e12:.3f}")
    check_half_step(difference)


def agreement(model, transistor, smallest=COMPARED_CYCLES):
    """Largest difference of two phase-error sequences, in % of the second one's first value.

    Both start at the same step and run one value a reference cycle; the
    comparison covers the cycles that both have, at least smallest of them.
    """
    model = np.asarray(model, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    count = min(len(model), len(transistor))
    if model.ndim != 1 or transistor.ndim != 1 or count < smallest:
        raise BenchError(f"{count} reference cycles to compare, {smallest} needed")
    if not (np.all(np.isfinite(model[:count])) and np.all(np.isfinite(transistor[:count]))):
        raise BenchError("a phase error is not finite")
    if transistor[0] == 0:
        raise BenchError("the transistor run starts with no phase error")
    return float(np.max(np.abs(model[:count] - transistor[:count])) / abs(transistor[0]) * 100)
