"""Block fits at one corner for the loop models."""

import math
import re
from dataclasses import dataclass

import numpy as np
from scipy import optimize

from dawnquad import linear
from dawnquad import waveform as wf
from dawnquad.bench import COLUMNS, SAVED, band_fit, loop_body, oscillator_sweep, preset, solve
from dawnquad.deck import CONTROL, REFERENCE_EDGE, REFERENCE_IMPEDANCE, STEP, TOP, BenchError, levels, supplies

RATIO = 32
LOCK_OFFSETS = (-0.1, -0.05, 0.0, 0.05, 0.1)
PUMP_STEP = 0.01
SETTLE_CYCLES = 2
# ref_in's clk divider makes alternate cycles differ, so the count is even
CHARGE_CYCLES = 4
STEP_ERROR = 300e-12
ALIGN_TOLERANCE = 0.5e-12
FILTER_TOP = 30e6
FIT_TOLERANCE = 0.05
CHAIN_TIME = 12e-9
# the window of preset's hold run, from 2 ns to its end
HOLD_START = 2e-9
HOLD_STOP = 6e-9
STAGE_FLOOR = 15e-12
CHAIN = [("tank", 0.0), ("div_i", 0.0), ("slave", 0.0), ("d2", 0.5), ("q1", 0.5), ("q2", 0.5), ("q3", 0.5),
         ("fb", 0.5)]


# oscillator

@dataclass(frozen=True)
class OscillatorFit:
    """Lock point of one band and its tuning curve around it.

    frequencies are those of the oscillator with qdiv as its load and vctrl
    from a source. The whole loop runs shift above them at the same vctrl,
    and vctrl is the control voltage at which it runs at RATIO times fref.
    """
    band: int
    vctrl: float
    volts: np.ndarray
    frequencies: np.ndarray
    shift: float
    buffer_delay: float

    @property
    def kvco(self):
        """Slope of the tuning curve at the lock vctrl, in Hz/V."""
        return slope_at(self.volts, self.frequencies, self.vctrl)


def band_frequencies(corner, band, volts):
    """Oscillator frequency in Hz of one band at each control voltage, with qdiv as its load."""
    volts = [float(v) for v in volts]
    if not volts:
        raise BenchError("no control voltages to sweep")
    frequencies, _ = oscillator_sweep(corner, [(band, v) for v in volts])
    return frequencies


def oscillator_fit(corner, fref, offsets=LOCK_OFFSETS):
    """Band and lock vctrl for RATIO times fref, and the band's frequency at vctrl plus each offset.

    The band and vctrl come from the same search as the closed-loop
    benches. Five offsets or more are needed for the slope at the lock point.
    """
    if len(set(offsets)) < 5:
        raise BenchError("the tuning fit needs five control voltages or more")
    band, vctrl, _, buffer_delay, shift = preset(corner, RATIO * fref)
    volts = vctrl + np.asarray(sorted(offsets), dtype=float)
    frequencies = band_frequencies(corner, band, volts)
    return OscillatorFit(band, vctrl, volts, frequencies, shift, buffer_delay)


def chained_oscillator_fit(corner, fref, offsets=LOCK_OFFSETS):
    """oscillator_fit and divider_delay from one whole-IP run in hold.

    preset's hold run is the first 6 ns of the divider chain's run, the
    same deck, so the shift is read from the chain's table over the hold
    run's own window. Returns the fit and the divider delay.
    """
    if len(set(offsets)) < 5:
        raise BenchError("the tuning fit needs five control voltages or more")
    target = RATIO * fref
    band, volts, around, _, buffer_delay = band_fit(corner, target)
    delay, held = divider_chain(corner, band)
    shift = wf.frequency(held["time"], held["tank"], 0.0, start=HOLD_START, stop=HOLD_STOP) - around[1]
    vctrl = solve(volts, around, target - shift, corner.vdd)
    points = vctrl + np.asarray(sorted(offsets), dtype=float)
    frequencies = band_frequencies(corner, band, points)
    return OscillatorFit(band, vctrl, points, frequencies, shift, buffer_delay), delay


def slope_at(volts, frequencies, point):
    """Slope at point of the quadratic fitted through (volts, frequencies)."""
    volts = np.asarray(volts, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if volts.shape != frequencies.shape or len(volts) < 3 or len(set(volts)) < 3:
        raise BenchError("a slope needs three distinct voltages or more, each with a frequency")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(frequencies))):
        raise BenchError("a tuning point is not finite")
    if not volts.min() <= point <= volts.max():
        raise BenchError(f"{point:g} V lies outside the fitted voltages")
    fit = np.polyfit(volts, frequencies, 2)
    return float(np.polyval(np.polyder(fit), point))


# deck pieces

def ports(text, cell):
    """Port names of a subcircuit in SPICE text."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?im)^\.subckt\s+{cell}\s+([^\n]*)$", joined)
    if not found:
        raise BenchError(f"no subcircuit {cell}")
    return [port for port in found.group(1).split() if "=" not in port]


def instance(corner, name, cell, **nets):
    """Instance line of a block, each port on the net of its own name unless given."""
    names = ports(corner.netlist + "\n" + TOP.read_text(), cell)
    if unknown := set(nets) - set(names):
        raise BenchError(f"{cell} has no port {', '.join(sorted(unknown))}")
    return f"{name} {' '.join(nets.get(port, port) for port in names)} {cell}\n"


def top_wires(*nets):
    """The top's estimated wire capacitors on these nets."""
    text = TOP.read_text()
    lines = []
    for net in nets:
        found = re.search(rf"(?m)^cw_{net}\s+{net}\s+vss\s+\S+\s*$", text)
        if not found:
            raise BenchError(f"the top has no wire capacitor on {net}")
        lines.append(found.group(0).strip())
    return "\n".join(lines) + "\n"


def channel_node(corner):
    """The net that the varactor channels sit on inside vco, or None if it is vctrl."""
    body = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends", corner.netlist)
    if not body:
        raise BenchError("no subcircuit vco")
    drains = {line.split()[1] for line in body.group(0).splitlines()
              if line.lower().startswith("x") and "rfmode=1" in line}
    if len(drains) != 1:
        raise BenchError(f"the varactors sit on {len(drains)} nets: {sorted(drains)}")
    node = drains.pop()
    return None if node == "vctrl" else node


def clock_source(name, node, vdd, rises, period):
    """PWL clock with real edges rising at each of rises, through the reference's source impedance."""
    points = []
    for rise in rises:
        fall = rise + period / 2
        points += [(rise, 0.0), (rise + REFERENCE_EDGE, vdd), (fall, vdd), (fall + REFERENCE_EDGE, 0.0)]
    text = " ".join(f"{t:.6e} {v:g}" for t, v in points)
    return f"v{name} {name} 0 pwl(0 0 {text})\nr{name} {name} {node} {REFERENCE_IMPEDANCE:g}\n"


def control(*lines):
    return CONTROL + "\n".join(lines) + "\n.endc"


# pump

def pump_currents(corner, vctrl):
    """Up and down current of the pump in A at vctrl, hold low, biased from the bias block.

    Both come out positive for a pump that raises vctrl on up.
    """
    vdd = corner.vdd
    low, high = 0.2, vdd - 0.2
    if not low < vctrl < high:
        raise BenchError(f"vctrl {vctrl:.3f} V is outside the pump's sweep")
    sweep = f"dc vvctrl {low:g} {high:g} {PUMP_STEP:g}"
    body = (supplies(vdd) + levels(vdd, 0) + "\nvup up 0 0\nvdn dn 0 0\nvvctrl vctrl 0 0.6\n"
            + instance(corner, "xbias", "bias") + instance(corner, "xcp", "cp")
            + top_wires("vctrl", "up", "dn")
            + control(f"alter vup dc={vdd:g}", sweep, "wrdata pump_up.txt i(vvctrl)",
                      "alter vup dc=0", f"alter vdn dc={vdd:g}", sweep, "wrdata pump.txt i(vvctrl)"))
    down = corner.run("pump", body, ["v-sweep", "i(vvctrl)"])
    up = wf.read_table(corner.folder / "pump_up.txt", ["v-sweep", "i(vvctrl)"])
    icp_up = float(np.interp(vctrl, up["v-sweep"], up["i(vvctrl)"]))
    icp_down = -float(np.interp(vctrl, down["v-sweep"], down["i(vvctrl)"]))
    if icp_up <= 0 or icp_down <= 0:
        raise BenchError(f"the pump gives {icp_up * 1e6:.1f} uA on up and {icp_down * 1e6:.1f} uA on down")
    return icp_up, icp_down


# detector and pump at zero phase error

def detector_body(corner, vctrl, skew, offsets, name):
    """ref_in, pfd and cp into vctrl held at vctrl, with fb from a second input buffer.

    The second buffer's 3u/1.5u driver is the size of div8's output stage.
    Its source runs skew after the reference's, and offsets move single fb
    edges on top of that.
    """
    vdd = corner.vdd
    period = 1.0 / corner.fref
    start = 1e-9
    rises = [start + k * period for k in range(len(offsets))]
    late = [rise + skew + offset for rise, offset in zip(rises, offsets)]
    stop = rises[-1] + period
    return (supplies(vdd) + levels(vdd, 0) + f"\nvvctrl vctrl 0 {vctrl:g}\ncfb_clock fb_clock vss 30f\n"
            + clock_source("ref_source", "ref", vdd, rises, period)
            + clock_source("fb_source", "fb_in", vdd, late, period)
            + instance(corner, "xbias", "bias") + instance(corner, "xref_in", "ref_in")
            + instance(corner, "xfb_in", "ref_in", ref="fb_in", ref_buf="fb", clk="fb_clock")
            + instance(corner, "xpfd", "pfd") + instance(corner, "xcp", "cp")
            + top_wires("ref", "ref_buf", "fb", "up", "dn", "vctrl", "clk")
            + ".ic v(xpfd.up_hold)={0:g} v(xpfd.dn_hold)={0:g}\n".format(vdd)
            + control(f"tran {STEP:g} {stop:g} 0 {STEP:g}", f"wrdata {name}.txt v(ref_buf) v(fb) i(vvctrl)"))


DETECTOR_COLUMNS = ["time", "v(ref_buf)", "v(fb)", "i(vvctrl)"]


def detector_fit(corner, vctrl, icp_up, icp_down):
    """Net charge a reference cycle at zero phase error, and the delay from an edge to the pump current.

    A first run finds how far the fb buffer lags the reference buffer, and
    the second starts fb's source that much earlier, so both edges reach
    the pfd at the same instant. After the settling and charge cycles,
    one fb edge comes STEP_ERROR late and the next STEP_ERROR early.
    Returns the charge in C (positive into vctrl) and the delay in s.
    """
    vdd = corner.vdd
    period = 1.0 / corner.fref
    probe = corner.run("align", detector_body(corner, vctrl, 0.0, [0.0] * 3, "align"), DETECTOR_COLUMNS)
    skew = np.mean(_edge_skew(probe, vdd))
    offsets = [0.0] * (SETTLE_CYCLES + CHARGE_CYCLES) + [STEP_ERROR, -STEP_ERROR]
    table = corner.run("detector", detector_body(corner, vctrl, -skew, offsets, "detector"), DETECTOR_COLUMNS)
    time, current = table["time"], table["i(vvctrl)"]
    reference = wf.crossings(time, table["v(ref_buf)"], vdd / 2, "rise")
    feedback = wf.crossings(time, table["v(fb)"], vdd / 2, "rise")
    if len(reference) != len(offsets) or len(feedback) != len(offsets):
        raise BenchError(f"{len(reference)} reference and {len(feedback)} fb edges, {len(offsets)} placed")
    residual = feedback[:SETTLE_CYCLES + CHARGE_CYCLES] - reference[:SETTLE_CYCLES + CHARGE_CYCLES]
    if np.max(np.abs(residual)) > ALIGN_TOLERANCE:
        raise BenchError(f"fb misses the reference edge by {np.max(np.abs(residual)) * 1e12:.2f} ps")
    first = reference[SETTLE_CYCLES] - period / 2
    charge = charge_per_cycle(time, current, first, period, CHARGE_CYCLES)
    up = SETTLE_CYCLES + CHARGE_CYCLES
    delays = [response_delay(time, current, reference[up], 0.5 * icp_up),
              response_delay(time, -current, feedback[up + 1], 0.5 * icp_down)]
    return charge, float(np.mean(delays))


def _edge_skew(table, vdd):
    reference = wf.crossings(table["time"], table["v(ref_buf)"], vdd / 2, "rise")
    feedback = wf.crossings(table["time"], table["v(fb)"], vdd / 2, "rise")
    if len(reference) == 0 or len(reference) != len(feedback):
        raise BenchError(f"{len(reference)} reference and {len(feedback)} fb edges in the alignment run")
    return feedback - reference


def charge_per_cycle(time, current, start, period, cycles):
    """Mean charge a cycle of current over whole cycles from start."""
    stop = start + cycles * period
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if cycles < 1 or start < time[0] or stop > time[-1]:
        raise BenchError("the current does not cover the charge cycles")
    inside = (time > start) & (time < stop)
    stamps = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(stamps)) / cycles)


def response_delay(time, current, edge, level):
    """Time from edge to the first rise of current through level."""
    rises = wf.crossings(time, current, level, "rise")
    after = rises[rises > edge]
    if len(after) == 0:
        raise BenchError(f"the pump current never reaches {level * 1e6:.0f} uA after {edge * 1e9:.3f} ns")
    return float(after[0] - edge)


# filter and varactor filter

@dataclass(frozen=True)
class FilterFit:
    r: float
    c1: float
    c2: float
    conductance: float
    pole: float

    @property
    def zero(self):
        return 1.0 / (2 * math.pi * self.r * self.c1)


def filter_fit(corner, band, vctrl):
    """R, C1 and C2 seen at vctrl, and the pole from vctrl to the varactor channels.

    An .ac drives vctrl at the lock voltage with the pump idle, vmon, the
    vco with coil and the top's wire on it. C2 is all that vctrl carries
    besides C1's branch. pole is inf where the channels sit on vctrl.
    """
    vdd = corner.vdd
    node = channel_node(corner)
    probes = ["let yr = real(-i(vvctrl))", "let yi = imag(-i(vvctrl))"]
    columns = ["frequency", "yr", "yi"]
    if node:
        probes += [f"let hr = real(v(xvco.{node}))", f"let hi = imag(v(xvco.{node}))"]
        columns += ["hr", "hi"]
    body = (supplies(vdd) + levels(vdd, band) + "\nvup up 0 0\nvdn dn 0 0\nvclk clk 0 0\nvnarrow narrow 0 0\n"
            + f"vvctrl vctrl 0 dc {vctrl:g} ac 1\n"
            + instance(corner, "xbias", "bias") + instance(corner, "xcp", "cp") + instance(corner, "xlpf", "lpf")
            + instance(corner, "xvmon", "vmon") + instance(corner, "xvco", "vco") + instance(corner, "xcoil", "coil")
            + top_wires("vctrl")
            + control("ac dec 20 10k 10g", *probes, f"wrdata filter.txt {' '.join(columns[1:])}"))
    table = corner.run("filter", body, columns)
    frequency = table["frequency"]
    admittance = table["yr"] + 1j * table["yi"]
    inside = frequency <= FILTER_TOP
    r, c1, c2, conductance = fit_filter(frequency[inside], admittance[inside])
    pole = math.inf
    if node:
        pole = fit_pole(frequency, table["hr"] + 1j * table["hi"])
    return FilterFit(r, c1, c2, conductance, pole)


def filter_admittance(frequency, r, c1, c2, conductance=0.0):
    """Admittance of C2 beside R in series with C1, and a conductance."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return conductance + s * c2 + s * c1 / (1 + s * r * c1)


def fit_filter(frequency, admittance):
    """R, C1, C2 and the shunt conductance that fit the admittance at vctrl.

    Fails where the fit misses any point by more than FIT_TOLERANCE.
    """
    frequency = np.asarray(frequency, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequency.shape != admittance.shape or len(frequency) < 8:
        raise BenchError("the filter fit needs eight points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(admittance))) or np.any(frequency <= 0):
        raise BenchError("a filter point is not finite or not at a positive frequency")
    omega = 2 * math.pi * frequency
    total = admittance[0].imag / omega[0]
    c2 = admittance[-1].imag / omega[-1]
    r = 1.0 / admittance[-1].real if admittance[-1].real > 0 else 0.0
    if not 0 < c2 < total or r <= 0:
        raise BenchError("the admittance at vctrl does not look like a second-order filter")
    start = np.log([r, total - c2, c2])
    scale = np.abs(admittance)

    def misfit(x):
        r, c1, c2 = np.exp(x[:3])
        error = (filter_admittance(frequency, r, c1, c2, x[3] * scale[0]) - admittance) / scale
        return np.concatenate((error.real, error.imag))

    found = optimize.least_squares(misfit, np.append(start, 0.0), x_scale=[1, 1, 1, 1e-3])
    r, c1, c2 = np.exp(found.x[:3])
    worst = np.max(np.abs(misfit(found.x)))
    if not found.success or worst > FIT_TOLERANCE:
        raise BenchError(f"the filter fit misses by {worst * 100:.1f} %")
    return float(r), float(c1), float(c2), float(found.x[3] * scale[0])


def fit_pole(frequency, transfer):
    """Pole in Hz of a single-pole low-pass fitted to a transfer, up to twice its -3 dB point.

    1/H is 1/H0 + j f/(H0 fp), a straight line in f, so the fit is linear.
    Fails where the transfer does not fall 3 dB inside the sweep, or where
    the fit misses a point by more than FIT_TOLERANCE.
    """
    frequency = np.asarray(frequency, dtype=float)
    transfer = np.asarray(transfer, dtype=complex)
    if frequency.shape != transfer.shape or len(frequency) < 4:
        raise BenchError("the pole fit needs four points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(transfer))) or np.any(transfer == 0):
        raise BenchError("a transfer point is not finite or is zero")
    gain = np.abs(transfer)
    below = np.nonzero(gain < gain[0] / math.sqrt(2))[0]
    if len(below) == 0:
        raise BenchError(f"the transfer stays within 3 dB up to {frequency[-1] / 1e6:.0f} MHz")
    inside = frequency <= 2 * frequency[below[0]]
    inverse = 1 / transfer[inside]
    dc = np.mean(inverse.real)
    slope = np.sum(inverse.imag * frequency[inside]) / np.sum(frequency[inside] ** 2)
    if dc <= 0 or slope <= 0:
        raise BenchError("the transfer is not a low-pass")
    pole = dc / slope
    model = 1 / (dc * (1 + 1j * frequency[inside] / pole))
    worst = np.max(np.abs(model / transfer[inside] - 1))
    if worst > FIT_TOLERANCE:
        raise BenchError(f"the single-pole fit misses by {worst * 100:.1f} %")
    return float(pole)


# feedback divider

def divider_delay(corner, band):
    """Delay in s from a tank edge to the fb edge that it causes, through qdiv, div2 and div8.

    The whole IP runs in hold at vsearch with no reference, and the edges
    are traced back stage by stage.
    """
    return divider_chain(corner, band)[0]


def divider_chain(corner, band):
    """divider_delay's delay and the table of its run."""
    vdd = corner.vdd
    name = "chain"
    body = loop_body(corner, name, band, vdd / 2, [], CHAIN_TIME, hold=1)
    nodes = {"div_i": "v(xdut.div_i_p) v(xdut.div_i_n)",
             "slave": "v(xdut.xdiv2.slave_p) v(xdut.xdiv2.slave_n)", "d2": "v(xdut.d2)",
             "q1": "v(xdut.xdiv8.q1)", "q2": "v(xdut.xdiv8.q2)", "q3": "v(xdut.xdiv8.q3)"}
    saved = f"save {SAVED}\n"
    if saved not in body or ".endc" not in body:
        raise BenchError("the closed-loop deck changed its save list")
    lets = ["let div_i = v(xdut.div_i_p) - v(xdut.div_i_n)",
            "let slave = v(xdut.xdiv2.slave_p) - v(xdut.xdiv2.slave_n)",
            "let d2 = v(xdut.d2)", "let q1 = v(xdut.xdiv8.q1)", "let q2 = v(xdut.xdiv8.q2)",
            "let q3 = v(xdut.xdiv8.q3)", "let fb = v(fb)"]
    body = body.replace(saved, f"save {SAVED} {' '.join(nodes.values())}\n")
    body = body.replace(".endc", "\n".join(lets) + f"\nwrdata {name}_nodes.txt tank div_i slave d2 q1 q2 q3 fb\n.endc")
    held = corner.run(name, body, COLUMNS)
    table = wf.read_table(corner.folder / f"{name}_nodes.txt", ["time"] + [node for node, _ in CHAIN])
    time = table["time"]
    waves = [(time, table[node], level * vdd) for node, level in CHAIN]
    return chain_delay(waves, start=CHAIN_TIME / 2), held


def chain_delay(waves, start):
    """Latency from the first wave to the last, traced back from the last's rising edges after start.

    waves are (time, value, threshold) from input to output. Each edge is
    traced to the last crossing, either way, of the wave before it that
    comes at least STAGE_FLOOR earlier. qdiv takes about 53 ps at typical
    against a half period of 64 ps at 7.84 GHz, so at slow its true edge
    can lie past the last tank crossing, and the floor skips that one.
    Returns the mean over the traced edges.
    """
    if len(waves) < 2:
        raise BenchError("a chain needs two waves or more")
    crossings = [wf.crossings(t, v, level, "both") for t, v, level in waves]
    outputs = wf.crossings(*waves[-1][:2], waves[-1][2], "rise")
    outputs = outputs[outputs > start]
    if len(outputs) == 0:
        raise BenchError("no output edge to trace")
    latencies = []
    for edge in outputs:
        time = edge
        for found in reversed(crossings[:-1]):
            before = found[found < time - STAGE_FLOOR]
            if len(before) == 0:
                raise BenchError(f"no input edge before {time * 1e9:.3f} ns")
            time = before[-1]
        latencies.append(edge - time)
    return float(np.mean(latencies))


# whole loop

@dataclass(frozen=True)
class LoopFit:
    """Block fits at the lock point and the linear loop built from them."""
    oscillator: OscillatorFit
    icp_up: float
    icp_down: float
    charge: float
    detector_delay: float
    network: FilterFit
    divider_delay: float
    loop: linear.Loop


def loop_fit(corner):
    """Oscillator, pump, detector, filter and divider fits at the corner, and the loop they make.

    The pump's sampling counts as half a reference period of loop delay.
    The detector run's table stays in the corner's folder for benches that
    read more from it.
    """
    oscillator, chain = chained_oscillator_fit(corner, corner.fref)
    icp_up, icp_down = pump_currents(corner, oscillator.vctrl)
    charge, detector_delay = detector_fit(corner, oscillator.vctrl, icp_up, icp_down)
    network = filter_fit(corner, oscillator.band, oscillator.vctrl)
    delay = 0.5 / corner.fref + chain + detector_delay
    loop = linear.Loop(icp=0.5 * (icp_up + icp_down), r=network.r, c1=network.c1, c2=network.c2,
                       kvco=oscillator.kvco, ratio=RATIO, delay=delay, pole=network.pole)
    return LoopFit(oscillator, icp_up, icp_down, charge, detector_delay, network, chain, loop)
