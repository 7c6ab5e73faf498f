"""Phase noise of the free-running oscillator from its impulse sensitivity and device noise."""

import argparse
import csv
import math
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dawnquad import waveform as wf
from dawnquad.deck import CONTROL, OSCILLATOR, ROOT, STEP, BenchError, kick, levels, run, supplies
from dawnquad.fits import ports

# charge kicks
KICKS = 32
# Odd, so successive kicks land in opposite halves of qdiv's two-cycle state.
KICK_SPACING = 5
KICK_CHARGE = 2e-15
KICK_START = 5e-9
PROBE_TIME = 5e-9
MEASURE_CYCLES = 2
LINEARITY_LIMIT = 0.1
SETTLE_LIMIT = 0.1

# device noise
BIAS_POINTS = 16
POINTS_PER_DECADE = 10
# qdiv's latch nodes, set at each bias point from the kick-free run so that
# the held operating point keeps the divider's state
LATCH_NODES = ("xqdiv.latch_i_p", "xqdiv.latch_i_n", "xqdiv.latch_q_p", "xqdiv.latch_q_n",
               "div_i_p", "div_i_n", "div_q_p", "div_q_n")
SUM_TOLERANCE = 1e-3
# Newton from zero fails at every operating point of the .noise decks here,
# and gmin stepping then starts from zero again, so they go straight to it.
GMIN_FIRST = ".option noopiter\n"

# Device instances by group, the first matching prefix wins. The varactor
# bias network is found in the netlist (varactor_slices) and comes first.
VARACTOR_BIAS = "varactor_bias"
GROUPS = (("pair", ("xvco.xpair_p", "xvco.xpair_n")),
          ("tail", ("xvco.xtail", "xvco.xdiode", "xvco.xrfilter", "xvco.xcfilter")),
          ("coil", ("xcoil.",)),
          ("qdiv_load", ("xqdiv.",)),
          ("bias", ("xbias.",)),
          ("tank", ("xvco.",)))

# Bench current sources across the channels whose slow noise reaches the
# tank through a bias-dependent path, for the sign of that path.
INJECTIONS = {"pair_p": ("tank_p", "xvco.common"), "pair_n": ("tank_n", "xvco.common"),
              "tail": ("xvco.common", "vss")}
INJECTION_OF = (("xvco.xpair_p", "pair_p"), ("xvco.xpair_n", "pair_n"),
                ("xvco.xtail", "tail"), ("xvco.xdiode", "tail"), ("xvco.xrfilter", "tail"), ("xbias.", "tail"))

# frequency modulation through the varactor gates
SLICE_PORT = re.compile(r"vb_var(\d+)$")
# Each slice bias moves by GAIN_STEP either way, sized from its source
# resistance at SIZING_CURRENT, and a gain run measures GAIN_CYCLES cycles
# from GAIN_SETTLE on.
GAIN_STEP = 0.02
SIZING_CURRENT = 1e-6
GAIN_SETTLE = 3e-9
GAIN_CYCLES = 24
# a measured step outside this share of GAIN_STEP means the bench current
# went to another net
STEP_RANGE = (0.5, 1.5)
# Slices add in power, so at most this share of the gates' noise may be
# common to two slices; the same margin bounds a correlation past 1.
COHERENCE_TOLERANCE = 0.05

# report and jitter check
CHECK_CSV = ROOT / "runs" / "noise_check.csv"
CHECK_FOLDER = ROOT / "build" / "noise_check"
REPORT_OFFSETS = (1e6, 1e7)
# band and vctrl that put the oscillator near 7.84 GHz at typical, as the
# loop bench's lock at 245 MHz does (band 6, 0.495 V in the whole loop)
LOCK_BAND = 6
LOCK_VCTRL = 0.5
CHECK_SEED = 7
# The noise starts once the tank has settled. Noise during the start moves
# the whole slow settling in time, which the quiet run cannot take off.
CHECK_SETTLE = 10e-9
CHECK_CYCLES = 400
CHECK_WINDOWS = 8
# Eight steps a sample: ngspice restarts its step at every sample's
# breakpoint, so shorter samples cost more steps than the tank needs.
CHECK_HOLD = 8 * STEP
# The true noise moves an edge over a window by about as much as the
# integration's own error does, so the check runs at a hundred times the
# noise power and scales the prediction with it.
CHECK_SCALE = 100.0


@dataclass(frozen=True)
class OscillatorNoise:
    frequency: float      # Hz, with qdiv as the load
    offsets: np.ndarray   # Hz
    sources: dict         # group -> one-sided S_phi in rad^2/Hz at each offset
    phases: np.ndarray    # kick phases in cycles after the tank's rising crossing
    isf: np.ndarray       # rad/C of differential charge at each kick phase
    linearity: float = math.nan
    settling: float = math.nan
    cpu_seconds: float = math.nan
    white: np.ndarray = None   # all devices' white current at each bias point, A^2/Hz
    gains: dict = None         # slice bias net -> frequency gain in Hz/V
    fm: dict = None            # group -> the part of sources that comes through the varactor gates
    gate_noise: dict = None    # gate -> noise voltage in V^2/Hz at each offset
    shared: float = math.nan   # share of the gates' noise common to two slices

    @property
    def total(self):
        return sum(self.sources.values())

    def dbc(self, group=None):
        """L(f) in dBc/Hz of one group, or of all of them, at each offset."""
        density = self.total if group is None else self.sources[group]
        return 10 * np.log10(np.asarray(density) / 2)


# phase noise from the ISF and the noise currents

def _cycle_array(values, name, points=None):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or (points is not None and len(values) != points):
        raise wf.MeasurementError(f"{name} must be a 1-D array of one value a bias point")
    if not np.all(np.isfinite(values)):
        raise wf.MeasurementError(f"{name} holds a value that is not finite")
    return values


def phase_noise_density(isf, white, excess, offsets, signs=None):
    """One-sided S_phi(f) in rad^2/Hz of one noise source, at each offset.

    The tank phase follows dphi/dt = Gamma(t) i(t), with Gamma in rad/C and
    i the differential noise current into the tank. isf, white and signs
    hold one value at each of K bias points evenly spread over the cycle,
    and excess holds K rows of one value an offset.

    The white part is taken as a stationary white current whose level at
    each point of the cycle is white (A^2/Hz), so
        S_phi,white(f) = <Gamma^2 S_white> / (2 pi f)^2
    with <> the mean over the cycle. The slow part is the excess of the
    current at the offset over the white level. It is one source whose
    amplitude follows the bias, sign(h) sqrt(excess), where h is the path
    from the source to the tank, so it adds coherently over the cycle:
        S_phi,slow(f) = <Gamma sign(h) sqrt(S_excess(f))>^2 / (2 pi f)^2
    Without signs the path keeps one sign over the cycle, as it does for a
    resistor or a capacitor.
    """
    isf = _cycle_array(isf, "the ISF")
    points = len(isf)
    white = _cycle_array(white, "the white noise", points)
    signs = np.ones(points) if signs is None else _cycle_array(signs, "the signs", points)
    offsets = np.asarray(offsets, dtype=float)
    excess = np.asarray(excess, dtype=float)
    if offsets.ndim != 1 or len(offsets) == 0 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
        raise wf.MeasurementError("offsets must be positive and finite")
    if excess.shape != (points, len(offsets)):
        raise wf.MeasurementError(f"the excess noise must be {points} by {len(offsets)}, not {excess.shape}")
    if not np.all(np.isfinite(excess)):
        raise wf.MeasurementError("the excess noise holds a value that is not finite")
    if np.any(white < 0) or np.any(excess < 0):
        raise wf.MeasurementError("a noise density is negative")
    drift = np.mean(isf ** 2 * white) + np.mean((isf * signs)[:, None] * np.sqrt(excess), axis=0) ** 2
    return drift / (2 * math.pi * offsets) ** 2


def on_cycle(phases, values, points):
    """values known at phases (cycles) carried to points evenly spread from 0, periodically."""
    phases = np.mod(np.asarray(phases, dtype=float), 1.0)
    values = np.asarray(values, dtype=float)
    order = np.argsort(phases)
    return np.interp(np.arange(points) / points, phases[order], values[order], period=1.0)


def edge_step_variance(isf, density, period, hold=0.0):
    """Variance in s^2 that one cycle adds to an edge's time, for a stationary differential current.

    density is the current's one-sided density in A^2/Hz at low
    frequencies. With Gamma(t) = sum over n of G_n exp(j n w0 t), the slow
    part of Gamma i has the two-sided density sum |G_n|^2 S(|n| f0)/2, so
    a cycle moves the phase with variance T sum |G_n|^2 S(|n| f0)/2, and
    an edge moves by -phi/w0. For a flat S that is (S/2) <Gamma^2> T / w0^2.
    A current held for hold seconds between random samples has
    S(f) = density sinc^2(pi f hold).
    """
    isf = _cycle_array(isf, "the ISF")
    if not (density >= 0 and period > 0 and hold >= 0 and math.isfinite(density) and math.isfinite(period)):
        raise wf.MeasurementError("need a finite density of zero or more, a positive period and a hold of zero or more")
    harmonics = np.fft.fft(isf) / len(isf)
    order = np.abs(np.fft.fftfreq(len(isf), 1 / len(isf)))
    shaped = np.sinc(order * hold / period) ** 2
    return density / 2 * float(np.sum(np.abs(harmonics) ** 2 * shaped)) * period / (2 * math.pi / period) ** 2


def detrended_walk_variance(count):
    """Expected mean square of a random walk's deviation from its least-squares line, for unit steps.

    The walk over count edges is x_0 = 0, x_k = w_1 + ... + w_k, so
    C = Cov(x) = A A^T with A[k, i] = 1 for 1 <= i <= k, and trace(C) =
    count (count - 1)/2. The line takes out H x, H the projection onto
    (1, k), and trace(H C) = trace((X^T X)^-1 (A^T X)^T (A^T X)). The mean
    square left is (trace(C) - trace(H C)) / count, which works out to
    (count^2 - 4) / (15 count).
    """
    if count < 3:
        raise wf.MeasurementError("a fitted line needs three edges or more")
    basis = np.column_stack([np.ones(count), np.arange(count, dtype=float)])
    tails = np.cumsum(basis[::-1], axis=0)[::-1][1:]
    fitted = np.trace(np.linalg.solve(basis.T @ basis, tails.T @ tails))
    return float((count * (count - 1) / 2 - fitted) / count)


# impulse sensitivity

def kick_phases(rises, centres):
    """Phase in cycles of each kick centre after the rising tank crossing before it."""
    rises = np.asarray(rises, dtype=float)
    centres = np.asarray(centres, dtype=float)
    index = np.searchsorted(rises, centres, side="right") - 1
    if np.any(index < 0) or np.any(index >= len(rises) - 1):
        raise wf.MeasurementError("a kick lies outside the tank's rising crossings")
    return (centres - rises[index]) / (rises[index + 1] - rises[index])


def kick_response(quiet, kicked, starts, period, cycles=MEASURE_CYCLES):
    """Phase step in rad caused by each kick, and how far it still moved before the next one.

    quiet and kicked are the tank's zero crossings, both edges, of the
    same deck without and with kicks. Their difference gives the phase,
    -2 pi (t_kicked - t_quiet) / period, so the integration's own error
    cancels. Each kick's step is the mean phase over the last cycles
    before the next kick, less that before its own. starts holds the
    start of every kick and, last, the end of the run. The settling figure
    is the largest change of that mean between the two windows of cycles
    before each next kick, as a share of the largest step.
    """
    quiet = np.asarray(quiet, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    starts = np.asarray(starts, dtype=float)
    if quiet.shape != kicked.shape or quiet.ndim != 1:
        raise wf.MeasurementError(f"{len(kicked)} kicked crossings against {len(quiet)} without kicks")
    if len(starts) < 2 or np.any(np.diff(starts) <= 2 * cycles * period):
        raise wf.MeasurementError("the kicks are closer than two measuring windows")
    if np.any(np.abs(kicked - quiet) > period / 4):
        raise wf.MeasurementError("a kick moved the tank by more than a quarter cycle")
    phase = -2 * math.pi * (kicked - quiet) / period

    def mean_before(end, back):
        inside = (quiet >= end - (back + cycles) * period) & (quiet < end - back * period)
        if np.count_nonzero(inside) < cycles:
            raise wf.MeasurementError(f"too few crossings before {end * 1e9:.3f} ns")
        return float(np.mean(phase[inside]))

    settled = np.array([mean_before(end, 0) for end in starts])
    earlier = np.array([mean_before(end, cycles) for end in starts[1:]])
    steps = np.diff(settled)
    largest = np.max(np.abs(steps))
    if largest == 0:
        raise wf.MeasurementError("no kick moved the phase")
    return steps, float(np.max(np.abs(settled[1:] - earlier)) / largest)


def circuit(corner, band, vctrl):
    """Oscillator, qdiv as its load, the top's wires, vctrl from a source."""
    vdd = corner.vdd
    return supplies(vdd) + levels(vdd, band) + f"\nvvctrl vctrl 0 {vctrl:g}\n" + OSCILLATOR


def probe_period(corner, band, vctrl):
    body = (circuit(corner, band, vctrl) + kick("", corner.vdd) + CONTROL
            + f"tran {STEP:g} {PROBE_TIME:g} 0 {STEP:g}\nlet tank = v(tank_p) - v(tank_n)\n"
            + "wrdata probe.txt tank\n.endc")
    table = corner.run("probe", body, ["time", "tank"])
    return wf.period(table["time"], table["tank"], 0.0, start=PROBE_TIME / 2)


FILES = {"quiet": "kick.txt", "single": "kick_single.txt", "double": "kick_double.txt"}


def kick_runs(corner, band, vctrl, period):
    """The deck without kicks, with KICK_CHARGE and with twice that, at one fixed step.

    One pulse source carries every kick, and its spacing of KICK_SPACING
    and 1/KICKS cycles walks the kicks once round the cycle. The run
    without kicks keeps the pulse at zero, so its breakpoints and steps
    stay those of the kicked runs.
    """
    spacing = (KICK_SPACING + 1 / KICKS) * period
    stop = KICK_START + KICKS * spacing - period / 4
    height = KICK_CHARGE / (2 * STEP)
    pulse = f"{KICK_START:.12g} {STEP:g} {STEP:g} {STEP:g} {spacing:.12g}"
    saved = ["v(tank_p)", "v(tank_n)"] + [f"v({node})" for node in LATCH_NODES]
    runs = []
    for name, charge in (("quiet", 0.0), ("single", 1.0), ("double", 2.0)):
        runs.append(f"alter @ikick[pulse] = [ 0 {charge * height:g} {pulse} ]\n"
                    f"tran {STEP:g} {stop:.12g} 0 {STEP:g}\n"
                    f"wrdata {FILES[name]} {' '.join(saved if name == 'quiet' else saved[:2])}\n")
    body = (circuit(corner, band, vctrl) + kick("", corner.vdd)
            + f"ikick tank_n tank_p pulse(0 0 {pulse})\n"
            + CONTROL + f"save {' '.join(saved)}\n" + "".join(runs) + ".endc")
    corner.run("kick", body, ["time"])
    tables = {}
    for name in ("quiet", "single", "double"):
        columns = ["time"] + (saved if name == "quiet" else saved[:2])
        tables[name] = wf.read_table(corner.folder / FILES[name], columns)
    starts = KICK_START + spacing * np.arange(KICKS + 1)
    starts[-1] = stop
    return tables, starts


def tank_crossings(table):
    return wf.crossings(table["time"], table["v(tank_p)"] - table["v(tank_n)"], 0.0, "both")


def impulse_sensitivity(tables, starts, period):
    """ISF in rad/C at each kick's phase, sorted by phase, with the linearity and settling figures.

    Linearity is the largest difference between the ISF from the double
    kicks and that from the single ones, as a share of the largest ISF.
    """
    quiet = tank_crossings(tables["quiet"])
    rises = wf.crossings(tables["quiet"]["time"], tables["quiet"]["v(tank_p)"] - tables["quiet"]["v(tank_n)"],
                         0.0, "rise")
    centres = starts[:-1] + 1.5 * STEP
    phases = kick_phases(rises, centres)
    found = {}
    for name, charge in (("single", KICK_CHARGE), ("double", 2 * KICK_CHARGE)):
        steps, settling = kick_response(quiet, tank_crossings(tables[name]), starts, period)
        found[name] = (steps / charge, settling)
    isf, settling = found["single"]
    linearity = float(np.max(np.abs(found["double"][0] - isf)) / np.max(np.abs(isf)))
    order = np.argsort(phases)
    return phases[order], isf[order], linearity, max(settling, found["double"][1])


# device noise at the bias points

def read_raw(path):
    """Vectors of an ngspice ASCII raw file of real values, by name."""
    text = Path(path).read_text(errors="replace")
    if "Values:\n" not in text:
        raise BenchError(f"{path}: no values")
    head, values = text.split("Values:\n", 1)
    counts = re.search(r"No\. Variables:\s*(\d+)", head), re.search(r"No\. Points:\s*(\d+)", head)
    listed = re.search(r"Variables:\n(.*)$", head, re.S)
    if not all(counts) or not listed:
        raise BenchError(f"{path}: no variable list")
    variables, points = int(counts[0].group(1)), int(counts[1].group(1))
    names = [line.split()[1] for line in listed.group(1).strip("\n").splitlines()]
    fields = values.split()
    if len(names) != variables or len(fields) != points * (variables + 1):
        raise BenchError(f"{path}: {len(fields)} fields for {points} points of {variables} vectors")
    try:
        data = np.array([float(field) for k, field in enumerate(fields) if k % (variables + 1)])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    data = data.reshape(points, variables)
    return {name: data[:, k] for k, name in enumerate(names)}


def device_noise(vectors):
    """Output noise density of each device, by its hierarchical name, from a noise plot.

    ngspice names a device's total onoise_TYPE.PATH and each of its
    generators that name with a suffix, so a vector whose name extends
    another's is a generator and is skipped. The devices must add up to
    onoise_spectrum.
    """
    if "onoise_spectrum" not in vectors:
        raise BenchError("the noise analysis gave no output spectrum")
    names = sorted(name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum")
    totals = [name for name in names if not any(name.startswith(other + "_") for other in names)]
    devices = {}
    for name in totals:
        _, _, path = name[len("onoise_"):].partition(".")
        if not path:
            raise BenchError(f"cannot place noise vector {name}")
        devices[path] = vectors[name]
    spectrum = vectors["onoise_spectrum"]
    if not devices or np.any(np.abs(sum(devices.values()) - spectrum) > SUM_TOLERANCE * np.abs(spectrum)):
        raise BenchError("the devices' noise does not add up to the output noise")
    return devices


def group_of(instance, varactor_bias=()):
    """Group of a device path; varactor_bias holds the network's instance prefixes."""
    if instance.startswith(tuple(varactor_bias)):
        return VARACTOR_BIAS
    for group, prefixes in GROUPS:
        if instance.startswith(prefixes):
            return group
    return "other"


def injection_of(instance):
    for prefix, injection in INJECTION_OF:
        if instance.startswith(prefix):
            return injection
    return None


def held_circuit(corner, band, vctrl, held):
    """The oscillator's circuit with the tank held by sources at one point of the cycle and qdiv's latches set."""
    nodeset = " ".join(f"v({node})={held[f'v({node})']:.6g}" for node in LATCH_NODES)
    return (circuit(corner, band, vctrl)
            + f"vhold_p tank_p 0 dc {held['v(tank_p)']:.9g} ac 1\n"
            + f"vhold_n tank_n 0 dc {held['v(tank_n)']:.9g}\n"
            + f".nodeset {nodeset}\n" + GMIN_FIRST)


def bias_deck(corner, band, vctrl, held, offsets, frequency, name):
    """Tank held at one point of the cycle: noise at the offsets and at the carrier, and the slow paths' signs.

    held gives the tank nodes and LATCH_NODES at that point. The output
    dout is (i(vhold_p) - i(vhold_n))/2, the differential current that
    the circuit drives into the tank, in volts for amperes.
    """
    low, high = float(np.min(offsets)), float(np.max(offsets))
    injections = "".join(f"iinj_{path} {plus} {minus} dc 0 ac 0\n" for path, (plus, minus) in INJECTIONS.items())
    signs = ["alter @vhold_p[acmag] = 0"]
    for path in INJECTIONS:
        signs += [f"alter @iinj_{path}[acmag] = 1", f"ac lin 1 {low:g} {low:g}",
                  f"let h_{path} = real(i(vhold_p) - i(vhold_n)) / 2", f"print h_{path}",
                  f"alter @iinj_{path}[acmag] = 0"]
    # The sweep ends a hair above the top offset, so rounding cannot drop it.
    return (held_circuit(corner, band, vctrl, held)
            + "hdiff dout 0 poly(2) vhold_p vhold_n 0 0.5 -0.5\n" + injections
            + CONTROL + "set sqrnoise\nset filetype=ascii\n"
            + f"noise v(dout) vhold_p dec {POINTS_PER_DECADE} {low:g} {high * 1.001:g} 1\n"
            + f"setplot noise1\nwrite {name}_slow.raw\n"
            + f"noise v(dout) vhold_p lin 2 {frequency:.9g} {frequency * 1.001:.9g} 1\n"
            + f"setplot noise3\nwrite {name}_white.raw\nwrdata {name}.txt onoise_spectrum\n"
            + "\n".join(signs) + "\n.endc")


def held_points(table, points):
    """Tank and latch nodes at points evenly spread over the last whole cycle of the run without kicks."""
    time = table["time"]
    rises = wf.crossings(time, table["v(tank_p)"] - table["v(tank_n)"], 0.0, "rise")
    if len(rises) < 2:
        raise wf.MeasurementError("fewer than two rising tank crossings")
    first, last = rises[-2], rises[-1]
    stamps = first + (last - first) * np.arange(points) / points
    return [{column: float(np.interp(stamp, time, values)) for column, values in table.items() if column != "time"}
            for stamp in stamps]


def bias_noise(corner, band, vctrl, held, offsets, frequency, name):
    """Each device's white level at the carrier and slow excess at the offsets, in A^2/Hz, and the paths' signs."""
    corner.run(name, bias_deck(corner, band, vctrl, held, offsets, frequency, name), ["frequency", "onoise_spectrum"])
    return bias_results(corner.folder, name, offsets)


def at_offsets(sweep, density, offsets):
    """A density on the sweep's frequencies carried to the offsets, log against log."""
    positive = np.maximum(density, 1e-300)
    return np.exp(np.interp(np.log(offsets), np.log(sweep), np.log(positive)))


def bias_results(folder, name, offsets):
    """What bias_noise gives, read from the files of its run in folder."""
    slow = read_raw(folder / f"{name}_slow.raw")
    white = device_noise(read_raw(folder / f"{name}_white.raw"))
    sweep = slow.get("frequency")
    if sweep is None or sweep[0] > np.min(offsets) * 1.0001 or sweep[-1] < np.max(offsets):
        raise BenchError(f"{name}: the noise sweep does not cover the offsets")
    excess = {}
    for device, density in device_noise(slow).items():
        if device not in white:
            raise BenchError(f"{name}: {device} has no white level")
        excess[device] = np.maximum(at_offsets(sweep, density, offsets) - white[device][0], 0.0)
    log = (folder / f"{name}.log").read_text(errors="replace")
    signs = {}
    for path in INJECTIONS:
        found = re.findall(rf"(?m)^h_{path}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise BenchError(f"{name}: no single h_{path} in the log")
        try:
            value = float(found[0].rstrip(","))
        except ValueError:
            raise BenchError(f"{name}: h_{path} reads {found[0]}") from None
        if not math.isfinite(value):
            raise BenchError(f"{name}: h_{path} is {value}")
        signs[path] = float(np.sign(value))
    return {device: density[0] for device, density in white.items()}, excess, signs


# frequency modulation through the varactor gates

@dataclass(frozen=True)
class Slice:
    net: str       # the slice bias at the top, as the oscillator deck names it
    gates: tuple   # the varactor gates behind it, as top-level node paths
    devices: tuple  # instance prefixes of its gate resistors and of the bias devices on the net


def subcircuit(text, cell):
    """Instance lines of a subcircuit as lists of tokens, continuation lines joined."""
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends", joined)
    if not body:
        raise BenchError(f"no subcircuit {cell}")
    return [line.split() for line in body.group(0).splitlines()[1:]
            if line.strip() and not line.lstrip().startswith(("*", "."))]


def terminals(tokens):
    """Nets of a subcircuit instance: the tokens between its name and its cell."""
    names = [token for token in tokens[1:] if "=" not in token]
    if len(names) < 2:
        raise BenchError(f"cannot read the instance {' '.join(tokens)}")
    return names[:-1]


def top_nets(deck, name, cell, netlist):
    """Port of cell to net, for the instance name in deck."""
    lines = [line.split() for line in deck.splitlines() if line.split()[:1] == [name]]
    names = ports(netlist, cell)
    if len(lines) != 1 or len(lines[0]) != len(names) + 2 or lines[0][-1] != cell:
        raise BenchError(f"the deck has no single instance {name} of {cell} with its {len(names)} ports")
    return dict(zip(names, lines[0][1:-1]))


def varactor_slices(netlist, deck=OSCILLATOR):
    """Each slice bias port of vco (vb_var1, vb_var2 and on) with its varactor gates and the devices behind it.

    A gate is the gate of an rfmode=1 device in vco that an instance joins
    to the port. The devices are those joining instances and every device
    of bias with a terminal on the port's net.
    """
    vco = [tokens for tokens in subcircuit(netlist, "vco") if tokens[0].lower().startswith("x")]
    varactor_gates = {terminals(tokens)[1] for tokens in vco if "rfmode=1" in tokens}
    if not varactor_gates:
        raise BenchError("vco has no varactor")
    nets = top_nets(deck, "xvco", "vco", netlist)
    bias_nets = top_nets(deck, "xbias", "bias", netlist)
    bias = [tokens for tokens in subcircuit(netlist, "bias") if tokens[0].lower().startswith("x")]
    found = sorted((int(match.group(1)), port) for port in nets if (match := SLICE_PORT.match(port)))
    if not found:
        raise BenchError("vco has no slice bias port")
    slices = []
    for _, port in found:
        joining = [tokens for tokens in vco if "rfmode=1" not in tokens and port in terminals(tokens)
                   and varactor_gates & set(terminals(tokens))]
        gates = sorted({node for tokens in joining for node in terminals(tokens) if node in varactor_gates})
        if not gates:
            raise BenchError(f"no varactor gate sits behind {port}")
        inside = {name for name, net in bias_nets.items() if net == nets[port]}
        feeding = [tokens[0] for tokens in bias if inside & set(terminals(tokens))]
        slices.append(Slice(nets[port], tuple(f"xvco.{gate}" for gate in gates),
                            tuple(f"xvco.{tokens[0]}." for tokens in joining)
                            + tuple(f"xbias.{name}." for name in feeding)))
    return tuple(slices)


def step_signs(count):
    """Sign of each slice's step in each gain run, runs by slices.

    The columns after the first of a Sylvester Hadamard matrix, so that
    every slice's gain comes from a balanced contrast of count + 1 runs or
    a few more, and a frequency's quadratic term in a step cancels.
    """
    matrix = np.ones((1, 1))
    while len(matrix) < count + 1:
        matrix = np.block([[matrix, matrix], [matrix, -matrix]])
    return matrix[:, 1:count + 1]


def slice_gains(voltages, frequencies):
    """Frequency gain in Hz/V of each slice, from f = f0 + sum of K_k v_k fitted over the runs.

    voltages holds one row a run of each slice bias's mean over the
    measured window, frequencies the run's frequency.
    """
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.ndim != 2 or frequencies.shape != (len(voltages),) or len(voltages) < voltages.shape[1] + 1:
        raise wf.MeasurementError(f"{voltages.shape} slice biases against {frequencies.shape} frequencies")
    if not (np.all(np.isfinite(voltages)) and np.all(np.isfinite(frequencies)) and np.all(frequencies > 0)):
        raise wf.MeasurementError("a slice bias or a frequency is not finite and positive")
    design = np.column_stack([np.ones(len(voltages)), voltages - voltages.mean(axis=0)])
    if np.linalg.matrix_rank(design) < design.shape[1]:
        raise wf.MeasurementError("the runs do not move every slice bias on its own")
    solution = np.linalg.lstsq(design, frequencies, rcond=None)[0]
    return solution[1:]


def gate_density(table, gates, offsets):
    """The offsets, once every device holds a density of zero or more at every gate and offset."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or len(offsets) == 0 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
        raise wf.MeasurementError("offsets must be positive and finite")
    if not table:
        raise wf.MeasurementError("no device noise at the gates")
    for device, by_gate in table.items():
        if set(by_gate) != set(gates):
            raise wf.MeasurementError(f"{device} has noise at {sorted(by_gate)}, not at {sorted(gates)}")
        for gate, density in by_gate.items():
            density = np.asarray(density, dtype=float)
            if density.shape != offsets.shape or not np.all(np.isfinite(density)) or np.any(density < 0):
                raise wf.MeasurementError(f"{device} at {gate}: need one density of zero or more at each offset")
    if not any(np.any(np.asarray(density) > 0) for by_gate in table.values() for density in by_gate.values()):
        raise wf.MeasurementError("every device is silent at the gates")
    return offsets


def gate_correlation(densities, together):
    """Correlation of one device's noise between the gates of a slice, from their densities and their sum's.

    With amplitudes a_g at the gates, S_sum = sum of a_g^2 + rho times the
    sum over ordered pairs of a_g a_h. Two gates fed from the slice bias
    give rho = 1, and a gate resistor, which reaches the other gate only
    through the bias node and in quadrature, gives rho near 0. A device
    silent at every pair gives 0. Rounding can take rho a little past 1,
    so it is clipped there, and a rho further outside means the densities
    do not belong together.
    """
    densities = [np.asarray(density, dtype=float) for density in densities]
    together = np.asarray(together, dtype=float)
    if any(density.shape != together.shape for density in densities) or not np.all(np.isfinite(together)):
        raise wf.MeasurementError("the gates' densities and their sum do not match")
    amplitudes = np.sqrt(densities)
    pairs = np.sum(amplitudes, axis=0) ** 2 - np.sum(densities, axis=0)
    scale = np.max(together) if np.max(together) > 0 else 1.0
    counted = pairs > 1e-9 * scale
    rho = np.zeros_like(together)
    rho[counted] = (together[counted] - np.sum(densities, axis=0)[counted]) / pairs[counted]
    if np.any(np.abs(rho[counted]) > 1 + COHERENCE_TOLERANCE):
        raise wf.MeasurementError(f"a correlation of {rho[np.argmax(np.abs(rho))]:.3f} between the gates of a slice")
    return np.clip(rho, -1.0, 1.0)


def fm_phase_noise(gains, densities, correlations, slices, offsets):
    """One-sided S_phi in rad^2/Hz of each device through the varactor gates, at each offset.

    gains maps a gate to the oscillator's frequency gain in Hz/V,
    densities maps a device to its noise voltage at each gate in V^2/Hz,
    slices holds the gates of each slice, and correlations maps a device to
    its rho between the gates of each slice (gate_correlation). A slow
    voltage v on a gate moves the phase as dphi/dt = 2 pi K v, so one gate
    gives S_phi(f) = K^2 S_v(f) / f^2. Within a slice,
        S_phi(f) = (sum of K_g^2 S_g + rho sum over pairs g != h of K_g K_h sqrt(S_g S_h)) / f^2,
    so the slice bias's noise (rho = 1) adds in amplitude and the gate
    resistors' (rho = 0) in power. Slices have biases and resistors of
    their own and add in power, as do separate devices.
    """
    gates = [gate for item in slices for gate in item]
    if sorted(gates) != sorted(gains) or len(set(gates)) != len(gates):
        raise wf.MeasurementError(f"gains at {sorted(gains)} for the slices' gates {sorted(gates)}")
    if not all(math.isfinite(gain) for gain in gains.values()):
        raise wf.MeasurementError("a gate's gain is not finite")
    offsets = gate_density(densities, gates, offsets)
    found = {}
    for device, by_gate in densities.items():
        if device not in correlations or len(correlations[device]) != len(slices):
            raise wf.MeasurementError(f"{device} has no correlation for each slice")
        total = np.zeros(len(offsets))
        for item, rho in zip(slices, correlations[device]):
            rho = np.asarray(rho, dtype=float)
            if rho.shape != offsets.shape or not np.all(np.isfinite(rho)) or np.any(np.abs(rho) > 1):
                raise wf.MeasurementError(f"{device}: a correlation outside -1 to 1 or of the wrong length")
            weighted = [gains[gate] * np.sqrt(np.asarray(by_gate[gate], dtype=float)) for gate in item]
            power = sum(value ** 2 for value in weighted)
            total += power + rho * (sum(weighted) ** 2 - power)
        found[device] = total / offsets ** 2
    return found


def cross_slice_share(slice_sums, every_gate):
    """Largest share, at any offset, of the noise at all gates' sum that two slices have in common.

    slice_sums maps a device to the density of each slice's sum of gates,
    every_gate to the density of the sum of all gates.
    """
    if set(slice_sums) != set(every_gate) or not every_gate:
        raise wf.MeasurementError("the slices' sums and the whole sum list different devices")
    whole = sum(np.asarray(density, dtype=float) for density in every_gate.values())
    parts = sum(sum(np.asarray(density, dtype=float) for density in sums) for sums in slice_sums.values())
    if not (np.all(np.isfinite(whole)) and np.all(whole > 0) and np.shape(parts) == np.shape(whole)):
        raise wf.MeasurementError("the sum of all gates needs a positive, finite density at each offset")
    return float(np.max(np.abs(whole - parts) / whole))


def logged_values(path, names):
    """Values that a deck printed as NAME = NUMBER into path, each exactly once."""
    text = Path(path).read_text(errors="replace") if Path(path).exists() else ""
    values = {}
    for name in names:
        found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", text)
        if len(found) != 1:
            raise BenchError(f"no single {name} in {Path(path).name}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{name} reads {found[0]}") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} is {values[name]}")
    return values


def summing(name, output, gates):
    """A bench source whose output is the sum of the gates' voltages."""
    return (f"{name} {output} 0 poly({len(gates)}) " + " ".join(f"{gate} 0" for gate in gates)
            + " 0" + " 1" * len(gates) + "\n")


def gate_deck(corner, band, vctrl, held, slices, offsets, name):
    """Tank held at one point: each slice bias's source resistance, and the noise at the gates and their sums.

    The resistance comes from the operating point with SIZING_CURRENT
    from bench sources into every slice bias at once. The noise is taken
    at each gate, at each slice's sum of gates and at all gates' sum, in
    that order.
    """
    low, high = float(np.min(offsets)), float(np.max(offsets))
    values = f">> {name}_values.txt"
    gates = [gate for item in slices for gate in item.gates]
    elements = "".join(f"islice{k} 0 {item.net} dc 0\n" for k, item in enumerate(slices))
    elements += "".join(summing(f"esum{k}", f"sum{k}", item.gates) for k, item in enumerate(slices))
    elements += summing("esum", "sum", gates)

    # source resistances
    lines = ["set sqrnoise", "set filetype=ascii", "op"]
    lines += [f"let bias_{k} = v({item.net})" for k, item in enumerate(slices)]
    lines += [f"print bias_{k} {values}" for k in range(len(slices))]
    lines += [f"alter islice{k} dc = {SIZING_CURRENT:g}" for k in range(len(slices))]
    lines += ["op"] + [f"let moved_{k} = v({item.net})" for k, item in enumerate(slices)]
    lines += [f"print moved_{k} {values}" for k in range(len(slices))]
    lines += [f"alter islice{k} dc = 0" for k in range(len(slices))]

    # noise at the gates and their sums
    outputs = gates + [f"sum{k}" for k in range(len(slices))] + ["sum"]
    for index, output in enumerate(outputs):
        lines += [f"noise v({output}) vhold_p dec {POINTS_PER_DECADE} {low:g} {high * 1.001:g} 1",
                  "setplot previous", f"write {name}_{index}.raw"]
    lines.append(f"wrdata {name}.txt onoise_spectrum")
    return held_circuit(corner, band, vctrl, held) + elements + CONTROL + "\n".join(lines) + "\n.endc", outputs


def gate_noise(corner, band, vctrl, held, slices, offsets, name="gate_noise"):
    """Each slice bias's source resistance in ohms, and by device the V^2/Hz at the offsets.

    The densities come as device -> gate, device -> each slice's sum of
    gates, and device -> all gates' sum.
    """
    body, outputs = gate_deck(corner, band, vctrl, held, slices, offsets, name)
    values = corner.folder / f"{name}_values.txt"
    if values.exists():
        values.unlink()
    corner.run(name, body, ["frequency", "onoise_spectrum"])
    count = len(slices)
    logged = logged_values(values, [f"bias_{k}" for k in range(count)] + [f"moved_{k}" for k in range(count)])
    resistances = [(logged[f"moved_{k}"] - logged[f"bias_{k}"]) / SIZING_CURRENT for k in range(count)]
    if not all(resistance > 0 for resistance in resistances):
        raise BenchError(f"a slice bias did not rise with the bench current: {resistances}")
    spectra = {}
    for index, output in enumerate(outputs):
        vectors = read_raw(corner.folder / f"{name}_{index}.raw")
        sweep = vectors.get("frequency")
        if sweep is None or sweep[0] > np.min(offsets) * 1.0001 or sweep[-1] < np.max(offsets):
            raise BenchError(f"{name}: the noise at {output} does not cover the offsets")
        spectra[output] = {device: at_offsets(sweep, density, offsets)
                           for device, density in device_noise(vectors).items()}
    devices = set(spectra["sum"])
    if any(set(found) != devices for found in spectra.values()):
        raise BenchError(f"{name}: the noise analyses list different devices")
    gates = [gate for item in slices for gate in item.gates]
    densities = {device: {gate: spectra[gate][device] for gate in gates} for device in devices}
    slice_sums = {device: [spectra[f"sum{k}"][device] for k in range(count)] for device in devices}
    every_gate = {device: spectra["sum"][device] for device in devices}
    return resistances, densities, slice_sums, every_gate


def gain_deck(corner, band, vctrl, slices, currents, stop, name):
    """The oscillator started as in the kick runs, once a row of step_signs, each slice bias moved by its current."""
    signs = step_signs(len(slices))
    saved = ["v(tank_p)", "v(tank_n)"] + [f"v({item.net})" for item in slices]
    lines = [f"save {' '.join(saved)}"]
    for run, row in enumerate(signs):
        lines += [f"alter islice{k} dc = {sign * current:.6g}" for k, (sign, current) in enumerate(zip(row, currents))]
        lines += [f"tran {STEP:g} {stop:.12g} 0 {STEP:g}", f"wrdata {name}_{run}.txt {' '.join(saved)}"]
    lines.append(f"wrdata {name}.txt {' '.join(saved)}")
    elements = "".join(f"islice{k} 0 {item.net} dc 0\n" for k, item in enumerate(slices))
    body = circuit(corner, band, vctrl) + kick("", corner.vdd) + elements + CONTROL + "\n".join(lines) + "\n.endc"
    return body, saved, len(signs)


def frequency_gains(corner, band, vctrl, slices, resistances, period, name="slice_gain"):
    """Frequency gain in Hz/V of each slice bias at the oscillator's own operating point.

    Every run holds each slice bias GAIN_STEP above or below its rest by a
    bench current, and the runs' frequencies over GAIN_CYCLES cycles
    against the slice biases' means give the gains. The gate's mean is its
    slice bias, since no DC current flows through the gate resistor.
    """
    stop = GAIN_SETTLE + (GAIN_CYCLES + 2) * period
    currents = [GAIN_STEP / resistance for resistance in resistances]
    body, saved, runs = gain_deck(corner, band, vctrl, slices, currents, stop, name)
    corner.run(name, body, ["time"])
    frequencies, voltages = [], []
    for run in range(runs):
        table = wf.read_table(corner.folder / f"{name}_{run}.txt", ["time"] + saved)
        rises = wf.crossings(table["time"], table["v(tank_p)"] - table["v(tank_n)"], 0.0, "rise")
        rises = rises[rises >= GAIN_SETTLE]
        if len(rises) < GAIN_CYCLES:
            raise wf.MeasurementError(f"{name}_{run}: {len(rises)} rising crossings after the settling time")
        _, measured = wf.clock_fit(rises)
        inside = (table["time"] >= rises[0]) & (table["time"] <= rises[-1])
        time = table["time"][inside]
        voltages.append([np.trapezoid(table[f"v({item.net})"][inside], time) / (time[-1] - time[0]) for item in slices])
        frequencies.append(1 / measured)
    voltages = np.array(voltages)
    steps = (voltages.max(axis=0) - voltages.min(axis=0)) / 2
    low, high = STEP_RANGE
    if np.any(steps < low * GAIN_STEP) or np.any(steps > high * GAIN_STEP):
        raise BenchError(f"the slice biases moved by {np.round(steps * 1e3, 2)} mV against {GAIN_STEP * 1e3:g} mV")
    return slice_gains(voltages, frequencies)


def gate_gains(slices, gains):
    """gate -> Hz/V, each slice's gain shared equally by its gates, which the tank's symmetry gives."""
    return {gate: gain / len(item.gates) for item, gain in zip(slices, gains) for gate in item.gates}


def varactor_modulation(corner, band, vctrl, held, offsets, period):
    """The slices, their gains in Hz/V, S_phi by device in rad^2/Hz, each gate's noise and the cross-slice share."""
    slices = varactor_slices(corner.netlist)
    resistances, densities, slice_sums, every_gate = gate_noise(corner, band, vctrl, held, slices, offsets)
    shared = cross_slice_share(slice_sums, every_gate)
    if shared > COHERENCE_TOLERANCE:
        raise BenchError(f"{shared * 100:.1f} % of the gates' noise is shared between slices")
    correlations = {device: [gate_correlation([densities[device][gate] for gate in item.gates], sums[k])
                             for k, item in enumerate(slices)] for device, sums in slice_sums.items()}
    gains = frequency_gains(corner, band, vctrl, slices, resistances, period)
    phase = fm_phase_noise(gate_gains(slices, gains), densities, correlations,
                           [item.gates for item in slices], offsets)
    at_gates = {gate: sum(by_gate[gate] for by_gate in densities.values()) for item in slices for gate in item.gates}
    return slices, gains, phase, at_gates, shared


def cpu_time():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def free_running(corner, band, vctrl, offsets):
    """Phase noise of the oscillator with qdiv as its load, vctrl from a source, by group of devices.

    The ISF comes from KICKS charge kicks in one transient, checked against
    twice the charge. The noise currents come from .noise with the tank
    held at BIAS_POINTS points of the last cycle of the kick-free run,
    and the ISF is carried to those points by periodic interpolation.
    Each device is a separate source, and sources add in power. A device
    whose slow noise reaches the tank through the pair or the tail takes
    that path's sign at each point (INJECTION_OF); any other is taken to
    keep one sign.

    The varactor bias network's slow noise moves the varactors' capacitance
    and so the frequency, with next to no current into the tank. That path
    takes the gain of each slice bias from a few short runs and the noise
    at each gate from .noise at the first held point (varactor_modulation).
    The network's devices keep their white level at the carrier in the
    current path, which is noise at another frequency, and lose their slow
    excess there, which the gates' noise already holds.

    What this leaves out, and so what makes the figures an estimate: the
    noise at the harmonics of the carrier is taken at the carrier's level,
    qdiv's latches are held in the state of one tank cycle (the other half
    of its two-cycle period is the mirror image), the gates' noise is taken
    at one point of the cycle, and noise on tune is left to the loop's
    account of the varactor filter.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or len(offsets) == 0 or not np.all(np.isfinite(offsets)) or np.any(offsets <= 0):
        raise BenchError("offsets must be positive and finite")
    start = cpu_time()
    period = probe_period(corner, band, vctrl)
    tables, starts = kick_runs(corner, band, vctrl, period)
    quiet = tables["quiet"]
    frequency = wf.frequency(quiet["time"], quiet["v(tank_p)"] - quiet["v(tank_n)"], 0.0, start=KICK_START)
    phases, isf, linearity, settling = impulse_sensitivity(tables, starts, period)
    if linearity > LINEARITY_LIMIT:
        raise BenchError(f"the ISF from twice the charge differs by {linearity * 100:.1f} % of its peak")
    if settling > SETTLE_LIMIT:
        raise BenchError(f"the phase still moves by {settling * 100:.1f} % of the largest step before the next kick")
    held = held_points(quiet, BIAS_POINTS)
    points = [bias_noise(corner, band, vctrl, point, offsets, frequency, f"bias{k}") for k, point in enumerate(held)]

    # varactor gates
    slices, gains, phase, at_gates, shared = varactor_modulation(corner, band, vctrl, held[0], offsets,
                                                                 1 / frequency)
    network = [prefix for item in slices for prefix in item.devices]
    fm = {}
    for device, density in phase.items():
        group = group_of(device, network)
        fm[group] = fm.get(group, 0) + density

    sources = group_noise(phases, isf, points, offsets, network)
    for group, density in fm.items():
        sources[group] = sources.get(group, 0) + density
    totals = np.array([sum(level.values()) for level, _, _ in points])
    return OscillatorNoise(frequency, offsets, sources, phases, isf, linearity, settling, cpu_time() - start, totals,
                           {item.net: gain for item, gain in zip(slices, gains)}, fm, at_gates, shared)


def group_noise(phases, isf, points, offsets, network=()):
    """S_phi by group, from the ISF at its kick phases and each bias point's (white, excess, signs).

    network holds the varactor bias network's instance prefixes, whose
    devices keep only their white level here.
    """
    gamma = on_cycle(phases, isf, len(points))
    sources = {}
    for device in points[0][0]:
        if any(device not in level for level, _, _ in points):
            raise BenchError(f"{device} is missing at some bias points")
        path = injection_of(device)
        signs = None if path is None else [sign[path] for _, _, sign in points]
        excess = np.array([excess[device] for _, excess, _ in points])
        if device.startswith(tuple(network)):
            excess = np.zeros_like(excess)
        density = phase_noise_density(gamma, [level[device] for level, _, _ in points], excess, offsets, signs)
        group = group_of(device, network)
        sources[group] = sources.get(group, 0) + density
    return sources


# jitter check on a seeded transient

def noise_deck(corner, band, vctrl, sigma, stop, name, seed):
    """The oscillator with a seeded Gaussian current across the tank from CHECK_SETTLE on.

    Each sample is held for CHECK_HOLD, so the current's one-sided density
    is 2 sigma^2 CHECK_HOLD at low frequencies.
    """
    # trrandom gives nothing at all when it has a delay, so a bench gate
    # that steps from 0 to 1 at CHECK_SETTLE switches the noise on.
    return (circuit(corner, band, vctrl) + kick("", corner.vdd)
            + f"vrandom random 0 dc 0 trrandom(2 {CHECK_HOLD:g} 0 1 0)\n"
            + f"vgate gate 0 pwl(0 0 {CHECK_SETTLE:g} 0 {CHECK_SETTLE + STEP:g} 1)\n"
            + f"bnoise tank_n tank_p i = {sigma:.6g} * v(random) * v(gate)\n"
            + CONTROL + f"setseed {seed}\nsave v(tank_p) v(tank_n)\n"
            + f"tran {STEP:g} {stop:.12g} 0 {STEP:g}\nlet tank = v(tank_p) - v(tank_n)\nwrdata {name}.txt tank\n.endc")


def check_windows(noisy, quiet, cycles, windows):
    """Edge jitter of the noisy edges less the quiet run's own deviation, rms over windows of cycles edges.

    Both runs hold the same edges in the same order. Each quiet edge's
    deviation from the clock fitted to its window is the integration's own
    error there, and is taken off the noisy edge. Returns the corrected
    jitter, the noisy run's and the quiet run's own, each the rms over the
    windows.
    """
    noisy = np.asarray(noisy, dtype=float)
    quiet = np.asarray(quiet, dtype=float)
    if noisy.shape != quiet.shape or len(quiet) < cycles * windows:
        raise wf.MeasurementError(f"{len(noisy)} noisy and {len(quiet)} quiet edges for {windows} windows of {cycles}")
    figures = []
    for k in range(windows):
        part = slice(len(quiet) - (windows - k) * cycles, len(quiet) - (windows - k - 1) * cycles)
        start, period = wf.clock_fit(quiet[part])
        own = quiet[part] - (start + period * np.arange(cycles))
        figures.append([wf.edge_jitter(noisy[part] - own), wf.edge_jitter(noisy[part]), wf.edge_jitter(quiet[part])])
    return tuple(float(value) for value in np.sqrt(np.mean(np.array(figures) ** 2, axis=0)))


def jitter_check(corner, band, vctrl, seed=CHECK_SEED):
    """ISF and noise of free_running, then a seeded run against its prediction.

    The source's density is CHECK_SCALE times the cycle mean of the white
    current into the held tank. For windows of N edges the prediction is
    sqrt(sigma_cycle^2 (N^2 - 4) / (15 N)), with sigma_cycle^2 from
    edge_step_variance and the factor from detrended_walk_variance. The
    source is stationary and white, so only the white path is checked.
    """
    found = free_running(corner, band, vctrl, np.array(REPORT_OFFSETS))
    start = cpu_time()
    period = 1 / found.frequency
    density = float(np.mean(found.white))
    sigma = math.sqrt(CHECK_SCALE * density / (2 * CHECK_HOLD))
    stop = CHECK_SETTLE + (CHECK_CYCLES * CHECK_WINDOWS + 2) * period
    edges = {}
    for name, level in (("quiet", 0.0), ("noisy", sigma)):
        table = corner.run(f"check_{name}", noise_deck(corner, band, vctrl, level, stop, f"check_{name}", seed),
                           ["time", "tank"])
        rises = wf.crossings(table["time"], table["tank"], 0.0, "rise")
        edges[name] = rises[rises > CHECK_SETTLE]
    if len(edges["noisy"]) != len(edges["quiet"]):
        raise wf.MeasurementError(f"{len(edges['noisy'])} noisy edges against {len(edges['quiet'])} quiet ones")
    if np.array_equal(edges["noisy"], edges["quiet"]):
        raise BenchError("the noise source moved no edge")
    measured, raw, floor = check_windows(edges["noisy"], edges["quiet"], CHECK_CYCLES, CHECK_WINDOWS)
    step = edge_step_variance(found.isf, CHECK_SCALE * density, period, CHECK_HOLD)
    predicted = math.sqrt(step * detrended_walk_variance(CHECK_CYCLES))
    return dict(corner=corner.name, band=band, vctrl_v=vctrl, frequency_ghz=found.frequency / 1e9,
                density_a2_per_hz=density, scale=CHECK_SCALE, seed=seed, step_ps=STEP * 1e12,
                hold_ps=CHECK_HOLD * 1e12, window_cycles=CHECK_CYCLES, windows=CHECK_WINDOWS,
                predicted_fs=predicted * 1e15, measured_fs=measured * 1e15, ratio=measured / predicted,
                noisy_uncorrected_fs=raw * 1e15, quiet_fs=floor * 1e15,
                predicted_unscaled_fs=predicted / math.sqrt(CHECK_SCALE) * 1e15,
                isf_cpu_s=found.cpu_seconds, check_cpu_s=cpu_time() - start)


def write_check(path, row):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(row))
        writer.writeheader()
        writer.writerow({key: f"{value:.6g}" if isinstance(value, float) else value for key, value in row.items()})


def modulation_lines(found, prefix, offsets):
    """Figures of the varactor gates' path: each slice's gain, each gate's noise, the path's L(f) and its check."""
    offsets = np.asarray(offsets, dtype=float)
    lines = [f"{prefix}slice{number}_gain_mhz_per_v = {gain / 1e6:.2f}"
             for number, gain in enumerate(found.gains.values(), 1)]
    levels_dbc = 10 * np.log10(at_offsets(found.offsets, sum(found.fm.values()), offsets) / 2)
    lines += [f"{prefix}varactor_fm_l{offset / 1e6:g}mhz_dbc_per_hz = {level:.2f}"
              for offset, level in zip(offsets, levels_dbc)]
    for gate, density in found.gate_noise.items():
        level = math.sqrt(at_offsets(found.offsets, density, offsets[:1])[0])
        lines.append(f"{prefix}{gate.split('.')[-1]}_l{offsets[0] / 1e6:g}mhz_nv_per_rthz = {level * 1e9:.2f}")
    lines.append(f"{prefix}fm_cross_slice_pct = {found.shared * 100:.2f}")
    return lines


def report(corner, band, vctrl):
    found = free_running(corner, band, vctrl, np.array(REPORT_OFFSETS))
    print(f"frequency_ghz = {found.frequency / 1e9:.5f}")
    print(f"isf_rms_per_c = {math.sqrt(np.mean(found.isf ** 2)):.4e}")
    print(f"isf_mean_per_c = {np.mean(found.isf):.4e}")
    print(f"isf_linearity_pct = {found.linearity * 100:.2f}")
    print(f"isf_settling_pct = {found.settling * 100:.2f}")
    for group in sorted(found.sources):
        levels_dbc = found.dbc(group)
        print(f"{group}_dbc_per_hz = {levels_dbc[0]:.2f} at 1 MHz, {levels_dbc[1]:.2f} at 10 MHz")
    for line in modulation_lines(found, "", REPORT_OFFSETS):
        print(line)
    total = found.dbc()
    print(f"l_1mhz_dbc_per_hz = {total[0]:.2f}")
    print(f"l_10mhz_dbc_per_hz = {total[1]:.2f}")
    print(f"cpu_s = {found.cpu_seconds:.1f}")
    return found


def check(corner, band, vctrl, path):
    row = jitter_check(corner, band, vctrl)
    write_check(path, row)
    for key, value in row.items():
        print(f"{key} = {value}")


def main(argv=None):
    from dawnquad.startup import environment

    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["report", "check"])
    parser.add_argument("--run", help="signoff run folder whose header and blocks to take, in place of $SIGNOFF_*")
    parser.add_argument("--folder", default=str(CHECK_FOLDER), help="working folder with --run")
    parser.add_argument("--band", type=int, default=LOCK_BAND)
    parser.add_argument("--vctrl", type=float, default=LOCK_VCTRL)
    parser.add_argument("--csv", default=str(CHECK_CSV), help="table of the check")
    arguments = parser.parse_args(argv)
    if arguments.run:
        Path(arguments.folder).mkdir(parents=True, exist_ok=True)
        try:
            os.environ.update(environment(arguments.run, Path(arguments.folder).resolve()))
        except BenchError as error:
            print(f"bench failed: {error}", file=sys.stderr)
            return 1
    if arguments.mode == "report":
        return run(lambda corner: report(corner, arguments.band, arguments.vctrl))
    return run(lambda corner: check(corner, arguments.band, arguments.vctrl, arguments.csv))


if __name__ == "__main__":
    sys.exit(main())
