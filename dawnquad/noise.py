"""Random jitter of the locked loop from .noise and the oscillator's impulse sensitivity: the noise bench."""

import math
import re
import resource
import sys
from dataclasses import dataclass

import numpy as np

from dawnquad import budget, fits, linear, oscillator_noise
from dawnquad import waveform as wf
from dawnquad.deck import BenchError, levels, run, supplies

SWEEP = "dec 10 1k 200g"
STAGE_SWEEP = "dec 4 10k 200g"
OSCILLATOR_OFFSETS = np.logspace(5, 8, 31)
# free-running phase noise printed in all and by device group
GROUP_OFFSETS = (1e6, 1e7)
SPECTRUM_STEP = 20
# A bench resistor that sets vctrl's DC level in the filter's .noise. Its
# pole with C1 lies near 7 kHz, below the band, and it is noiseless.
HOLD_RESISTANCE = 1e6
FORCED, RELEASED = 1e-3, 1e12
# differential drive that switches a CML pair fully
CML_DRIVE = 0.4
MIN_SWING = 0.05


# lock point and loop

@dataclass(frozen=True)
class Lock:
    band: int
    vctrl: float
    loop: linear.Loop
    icp_up: float
    icp_down: float
    up_on: float
    down_on: float


def lock_point(corner):
    """The loop at the corner, fitted as the model bench fits it, and the pump's on-times at zero phase error."""
    fitted = fits.loop_fit(corner)
    up_on, down_on = on_times(corner, fitted.icp_up, fitted.icp_down)
    return Lock(fitted.oscillator.band, fitted.oscillator.vctrl, fitted.loop, fitted.icp_up, fitted.icp_down,
                up_on, down_on)


def on_times(corner, icp_up, icp_down):
    """Up and down on-times from the detector fit's own run, over its cycles at zero phase error."""
    table = wf.read_table(corner.folder / "detector.txt", fits.DETECTOR_COLUMNS)
    period = 1.0 / corner.fref
    reference = wf.crossings(table["time"], table["v(ref_buf)"], corner.vdd / 2, "rise")
    if len(reference) <= fits.SETTLE_CYCLES:
        raise BenchError(f"the detector run has {len(reference)} reference edges")
    start = reference[fits.SETTLE_CYCLES] - period / 2
    return budget.pump_on_times(table["time"], table["i(vvctrl)"], start, period, fits.CHARGE_CYCLES,
                                icp_up, icp_down)


# pump and filter

def pump_noise(corner, vctrl):
    """Output noise current of cp into vctrl held at vctrl, with up and then down held on, in A^2/Hz."""
    vdd = corner.vdd
    body = (supplies(vdd) + levels(vdd, 0) + "\nvup up 0 0\nvdn dn 0 0\n"
            + fits.instance(corner, "xbias", "bias") + fits.instance(corner, "xcp", "cp", vctrl="pump_out")
            + f"vmeter pump_out vctrl 0\nvvctrl vctrl 0 dc {vctrl:g} ac 1\nhsense sense 0 vmeter 1\n"
            + fits.top_wires("vctrl", "up", "dn")
            + fits.control("set sqrnoise", f"alter vup dc={vdd:g}", f"noise v(sense) vvctrl {SWEEP}",
                           "setplot previous", "wrdata pump_up_noise.txt onoise_spectrum",
                           "alter vup dc=0", f"alter vdn dc={vdd:g}", f"noise v(sense) vvctrl {SWEEP}",
                           "setplot previous", "wrdata pump_noise.txt onoise_spectrum"))
    columns = ["frequency", "onoise_spectrum"]
    down = corner.run("pump_noise", body, columns)
    up = wf.read_table(corner.folder / "pump_up_noise.txt", columns)
    return up["frequency"], up["onoise_spectrum"], down["frequency"], down["onoise_spectrum"]


def varactor_resistor(corner, node):
    """Instance path of the resistor from vctrl to the varactor node inside vco."""
    body = re.search(r"(?ims)^\.subckt\s+vco\s.*?^\.ends", corner.netlist)
    found = [line.split()[0] for line in body.group(0).splitlines()
             if line.lower().startswith("x") and "rppd" in line.split() and {"vctrl", node} <= set(line.split()[1:3])]
    if len(found) != 1:
        raise BenchError(f"{len(found)} resistors join vctrl and {node} in vco")
    return f"xvco.{found[0]}"


def filter_noise(corner, band, vctrl):
    """Open-loop noise voltage at the varactor node with the pump idle, in V^2/Hz, by part.

    Returns the frequencies, the node's name in vco (None where the
    varactors sit on vctrl), and the density of the loop filter with all
    that loads vctrl, and of the varactor filter's resistor. The oscillator's
    own devices are left to its free-running noise, and the vco gets no tail
    current so that its tank holds a plain DC point.
    """
    vdd = corner.vdd
    node = fits.channel_node(corner)
    output = f"xvco.{node}" if node else "vctrl"
    body = (supplies(vdd) + levels(vdd, band) + "\nvup up 0 0\nvdn dn 0 0\nvclk clk 0 0\nvnarrow narrow 0 0\n"
            + f"rhold vctrl lock {HOLD_RESISTANCE:g} noisy=0\nvlock lock 0 dc {vctrl:g} ac 1\n"
            + fits.instance(corner, "xbias", "bias") + fits.instance(corner, "xcp", "cp")
            + fits.instance(corner, "xlpf", "lpf") + fits.instance(corner, "xvmon", "vmon")
            + fits.instance(corner, "xvco", "vco", ib_vco="vss") + fits.instance(corner, "xcoil", "coil")
            + fits.top_wires("vctrl")
            + fits.control("set sqrnoise", "set filetype=ascii", f"noise v({output}) vlock {SWEEP} 1",
                           "setplot previous", "write filter_noise.raw", "wrdata filter_noise.txt onoise_spectrum"))
    corner.run("filter_noise", body, ["frequency", "onoise_spectrum"])
    vectors = oscillator_noise.read_raw(corner.folder / "filter_noise.raw")
    devices = oscillator_noise.device_noise(vectors)
    resistor = varactor_resistor(corner, node) if node else None
    if not any(path.startswith("xlpf.") for path in devices):
        raise BenchError("no noise from lpf at the varactor node")
    zero = np.zeros(len(vectors["frequency"]))
    loads = sum((density for path, density in devices.items()
                 if not path.startswith(("xvco.", "xcoil."))), zero)
    varactor = sum((density for path, density in devices.items()
                    if resistor and path.startswith(resistor + ".")), zero)
    if resistor and not np.any(varactor > 0):
        raise BenchError(f"no noise from {resistor} at the varactor node")
    return vectors["frequency"], node, loads, varactor


# edges

@dataclass(frozen=True)
class Stage:
    """One switching node: its output forced at the switching point, its inputs at the levels after the edge.

    Each force is (plus, minus, level): minus "0" ties plus to ground, any
    other net makes a floating source. level is "vdd", "half" or volts.
    A cmos edge runs half the supply to its crossing. A cml edge runs the
    difference at which its output settles once released; the conductance
    at the crossing is no measure of it, since a latch's cross pair cancels
    most of its load there.
    """
    group: str
    name: str
    output: tuple
    cases: tuple
    kind: str = "cmos"


def inverter(group, name, output, driver):
    return Stage(group, name, (output, "0", "half"), (((driver, "0", "vdd"),), ((driver, "0", 0.0),)))


def detector_stages():
    stages = [inverter("ref_in", "nref", "xref_in.nref", "ref"),
              inverter("ref_in", "ref_buf", "ref_buf", "xref_in.nref")]
    for side, clock in (("up", "ref_buf"), ("dn", "fb")):
        hold = f"xpfd.{side}_hold"
        precharge = f"xpfd.{side}_precharge"
        stages.append(Stage("pfd", f"{side}_hold", (hold, "0", "half"),
                            (((clock, "0", "vdd"), (precharge, "0", "vdd")),
                             ((clock, "0", "vdd"), (precharge, "0", 0.0)))))
        chain = [hold, f"xpfd.{side}_drive1", f"xpfd.{side}_drive2", side]
        stages += [inverter("pfd", node.split(".")[-1], node, driver) for driver, node in zip(chain, chain[1:])]
    return stages


def divider_stages():
    stages = [Stage("dividers", "div2_slave", ("xdiv2.slave_p", "xdiv2.slave_n", 0.0),
                    ((("xdiv2.master_p", "xdiv2.master_n", CML_DRIVE), ("div_i_p", "div_i_n", 0.0)),), "cml"),
              # pre holds the level it had before the edge, so that the 20k
              # feedback is a load at amp_out and not the first inverter's
              # Miller gain, which hides amp_out's capacitance at 1 GHz
              Stage("dividers", "div2_amplifier", ("xdiv2.amp_out", "0", "half"),
                    ((("xdiv2.slave_p", "xdiv2.slave_n", CML_DRIVE), ("xdiv2.pre", "0", "vdd")),
                     (("xdiv2.slave_p", "xdiv2.slave_n", -CML_DRIVE), ("xdiv2.pre", "0", 0.0)))),
              inverter("dividers", "div2_pre", "xdiv2.pre", "xdiv2.amp_out"),
              inverter("dividers", "div2_d2", "d2", "xdiv2.pre")]
    for k, clock in ((1, "d2"), (2, "xdiv8.q1"), (3, "xdiv8.q2")):
        inner = f"xdiv8.xstage{k}"
        stages.append(Stage("dividers", f"div8_n2_{k}", (f"{inner}.n2", "0", "half"),
                            (((clock, "0", "vdd"), (f"{inner}.n1", "0", "vdd")),)))
        stages.append(Stage("dividers", f"div8_q{k}", (f"xdiv8.q{k}", "0", "half"),
                            (((clock, "0", "vdd"), (f"{inner}.n2", "0", 0.0)),
                             ((clock, "0", "vdd"), (f"{inner}.n2", "0", "vdd")))))
    stages.append(inverter("dividers", "div8_fb", "fb", "xdiv8.q3"))
    for phase, other in (("i", "q"), ("q", "i")):
        latch = (f"xqdiv.latch_{phase}_p", f"xqdiv.latch_{phase}_n")
        stages += [Stage(f"qdiv_{phase}", f"qdiv_latch_{phase}", latch + (0.0,),
                         (((f"xqdiv.latch_{other}_p", f"xqdiv.latch_{other}_n", CML_DRIVE),
                           ("xqdiv.clock_p", "xqdiv.clock_n", 0.0)),), "cml"),
                   Stage(f"qdiv_{phase}", f"qdiv_pre_{phase}", (f"div_{phase}_p", f"div_{phase}_n", 0.0),
                         ((latch + (CML_DRIVE,),),), "cml"),
                   Stage(f"qdiv_{phase}", f"obuf_{phase}", (f"{phase}_p", f"{phase}_n", 0.0),
                         (((f"div_{phase}_p", f"div_{phase}_n", CML_DRIVE),),), "cml")]
    return stages


def detector_circuit(corner, vctrl):
    return (fits.instance(corner, "xbias", "bias") + fits.instance(corner, "xref_in", "ref_in")
            + fits.instance(corner, "xpfd", "pfd") + fits.instance(corner, "xcp", "cp")
            + f"vvctrl vctrl 0 {vctrl:g}\n" + fits.top_wires("ref", "ref_buf", "clk", "fb", "up", "dn", "vctrl"))


def divider_circuit(corner, band):
    lanes = "".join(f"xlane_{pin} {pin} far_{pin} vss lane_load\n" for pin in ("i_p", "i_n", "q_p", "q_n"))
    outputs = {"i_p": "div_i_p", "i_n": "div_i_n", "q_p": "div_q_p", "q_n": "div_q_n"}
    pins = [f"{phase}_{side}" for phase in ("i", "q") for side in ("p", "n")]
    buffers = {f"quarter_{pin}": f"quarter_buf_{pin}" for pin in pins}
    predrivers = {f"in_{pin}": f"quarter_buf_{pin}" for pin in pins} | {pin: f"quarter_{pin}" for pin in pins}
    return (fits.instance(corner, "xbias", "bias") + fits.instance(corner, "xvco", "vco", ib_vco="vss")
            + fits.instance(corner, "xcoil", "coil") + fits.instance(corner, "xqdiv", "qdiv", **outputs)
            + fits.instance(corner, "xdiv2", "div2", **outputs, **buffers) + fits.instance(corner, "xdiv8", "div8")
            + fits.instance(corner, "xqpre", "qpre", **predrivers)
            + "".join(fits.instance(corner, f"xobuf_{phase}", "obuf", in_p=f"div_{phase}_p",
                                    in_n=f"div_{phase}_n", quarter_p=f"quarter_{phase}_p",
                                    quarter_n=f"quarter_{phase}_n", out_p=f"{phase}_p", out_n=f"{phase}_n",
                                    ib_obuf=f"ib_obuf_{phase}") for phase in ("i", "q"))
            + lanes + "vvctrl vctrl 0 {:g}\n".format(corner.vdd / 2)
            + fits.top_wires("tank_p", "tank_n", "div_i_p", "div_i_n", "div_q_p", "div_q_n", "i_p", "i_n", "q_p",
                             "q_n", "d2", "fb", *buffers.values(), *buffers))


def level(value, vdd):
    return {"vdd": vdd, "half": vdd / 2}.get(value, value)


def voltage(force):
    plus, minus, _ = force
    return f"v({plus})" if minus == "0" else f"v({plus}) - v({minus})"


def stage_deck(corner, band, circuit, stages, name):
    """One deck for every case of the stages: each force is a source behind a resistor that a case closes.

    A case closes its forces, then takes the output source's DC current, its
    admittance at 1 MHz and 1 GHz and its noise current, and last, for a
    CML stage, the level that the output settles to once released.
    """
    vdd = corner.vdd
    pairs = []
    for stage in stages:
        for force in (stage.output,) + tuple(force for case in stage.cases for force in case):
            if force[:2] not in pairs:
                pairs.append(force[:2])
    index = {pair: k for k, pair in enumerate(pairs)}
    forces = "".join(f"vf{k} fp{k} {minus} dc 0 ac 0\nrf{k} {plus} fp{k} {RELEASED:g} noisy=0\n"
                     for k, (plus, minus) in enumerate(pairs))
    outputs = sorted({index[stage.output[:2]] for stage in stages})
    sensors = "".join(f"hs{k} s{k} 0 vf{k} 1\n" for k in outputs)
    values = f">> {name}_values.txt"
    lines = ["set sqrnoise"]
    count = 0
    for stage in stages:
        out = index[stage.output[:2]]
        for case in stage.cases:
            closed = [stage.output] + list(case)
            for plus, minus, value in closed:
                k = index[(plus, minus)]
                lines += [f"alter rf{k} = {FORCED:g}", f"alter vf{k} dc = {level(value, vdd):g}"]

            # current, admittance and noise at the switching point
            # Every analysis solves the operating point again, so one .ac
            # takes both frequencies. ngspice gives one point for a linear
            # sweep of two, so it runs three and the middle one goes unread.
            lines += [f"alter @vf{out}[acmag] = 1",
                      "op", f"let idc_{count} = i(vf{out})", f"print idc_{count} {values}",
                      "ac lin 3 1e6 1e9", f"let admittance = i(vf{out})",
                      f"let g_{count} = real(admittance[0])", f"print g_{count} {values}",
                      f"let b_{count} = imag(admittance[2])", f"print b_{count} {values}",
                      f"noise v(s{out}) vf{out} {STAGE_SWEEP}", "setplot previous",
                      f"wrdata {name}_{count}.txt onoise_spectrum", f"alter @vf{out}[acmag] = 0"]

            # output released; the level it settles to sets a CML stage's
            # swing, while a CMOS stage swings vdd/2 about its crossing
            lines.append(f"alter rf{out} = {RELEASED:g}")
            if stage.kind == "cml":
                lines += ["op", f"let v_{count} = {voltage(stage.output)}", f"print v_{count} {values}"]
            lines += [f"alter rf{index[(plus, minus)]} = {RELEASED:g}" for plus, minus, _ in case]
            count += 1

    # the first case's table also stands for the run
    first = lines.index(f"wrdata {name}_0.txt onoise_spectrum")
    lines.insert(first + 1, f"wrdata {name}.txt onoise_spectrum")
    body = (supplies(vdd) + levels(vdd, band) + "\n" + circuit + forces + sensors + oscillator_noise.GMIN_FIRST
            + fits.control(*lines))
    return body, count


@dataclass(frozen=True)
class Edge:
    group: str
    name: str
    frequency: np.ndarray
    density: np.ndarray
    current: float
    capacitance: float
    conductance: float
    window: float


def logged(text, name, count):
    found = re.findall(rf"(?m)^{name}_{count}\s*=\s*(\S+)", text)
    if len(found) != 1:
        raise BenchError(f"no single {name}_{count} among the stage values")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{name}_{count} reads {found[0]}") from None
    if not math.isfinite(value):
        raise BenchError(f"{name}_{count} is {value}")
    return value


def edges(corner, band, circuit, stages, name):
    """Every case of every stage as an Edge, with its switching current, node capacitance and window."""
    body, _ = stage_deck(corner, band, circuit, stages, name)
    values = corner.folder / f"{name}_values.txt"
    if values.exists():
        values.unlink()
    corner.run(name, body, ["frequency", "onoise_spectrum"])
    text = values.read_text(errors="replace")
    found = []
    k = 0
    for stage in stages:
        for _ in stage.cases:
            table = wf.read_table(corner.folder / f"{name}_{k}.txt", ["frequency", "onoise_spectrum"])
            current = abs(logged(text, "idc", k))
            capacitance = abs(logged(text, "b", k)) / (2 * math.pi * 1e9)
            conductance = abs(logged(text, "g", k))
            if current <= 0 or capacitance <= 0 or conductance <= 0:
                raise BenchError(f"{stage.name}: no switching current, capacitance or conductance")
            swing = corner.vdd / 2 if stage.kind == "cmos" else abs(logged(text, "v", k))
            if swing < MIN_SWING:
                raise BenchError(f"{stage.name}: the released output sits {swing * 1e3:.1f} mV from its crossing")
            found.append(Edge(stage.group, stage.name, table["frequency"], table["onoise_spectrum"], current,
                              capacitance, conductance, capacitance * swing / current))
            k += 1
    return found


# budget

def worst_cases(cases, shaping, band=budget.BAND):
    """Time-error density of each stage's worse case; cases maps a stage to its cases' densities on the grid."""
    frequency = budget.grid(band)
    chosen = {}
    for stage, densities in cases.items():
        jitters = {k: budget.rms_jitter(frequency, density * shaping, band) for k, density in enumerate(densities)}
        chosen[stage] = densities[budget.dominant(jitters)]
    return chosen


def edge_densities(found, rate, frequency):
    """Time-error density at frequency of each Edge, by group and stage, one entry a case."""
    groups = {}
    for edge in found:
        density = budget.edge_timing(frequency, edge.frequency, edge.density, rate, edge.window, edge.current)
        groups.setdefault(edge.group, {}).setdefault(edge.name, []).append(density)
    return groups


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def write_spectra(path, frequency, densities, free_running, carrier):
    """L(f) in dBc/Hz at the I/Q output of each source, the total and the free-running oscillator, as a table."""
    picked = slice(None, None, SPECTRUM_STEP)
    total = sum(densities.values())
    columns = {"frequency": frequency[picked], "total": budget.phase_noise_dbc(total[picked], carrier)}
    columns.update({name: budget.phase_noise_dbc(density[picked], carrier) for name, density in densities.items()})
    columns["free_running"] = budget.phase_noise_dbc(free_running[picked], carrier)
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


def noise(corner):
    lock = lock_point(corner)
    loop = lock.loop
    fref = corner.fref
    carrier = fits.RATIO * fref
    output_rate = carrier / 2
    frequency = budget.grid()
    closed = budget.reference_transfer(loop, frequency)
    densities = {}

    # oscillator
    oscillator = oscillator_noise.free_running(corner, lock.band, lock.vctrl, OSCILLATOR_OFFSETS)
    free = budget.interpolate(frequency, oscillator.offsets, sum(oscillator.sources.values()))
    densities["vco"] = budget.phase_to_time(free * budget.oscillator_transfer(loop, frequency), carrier)

    # pump
    up_frequency, up_density, down_frequency, down_density = pump_noise(corner, lock.vctrl)
    pump = (budget.pump_timing(frequency, up_frequency, up_density, fref, lock.up_on, lock.icp_up)
            + budget.pump_timing(frequency, down_frequency, down_density, fref, lock.down_on, lock.icp_down))
    densities["pump"] = pump * closed

    # filter
    filter_frequency, node, loads, varactor = filter_noise(corner, lock.band, lock.vctrl)
    to_phase = budget.control_transfer(loop, frequency, varactor=False)
    densities["filter"] = budget.phase_to_time(
        budget.interpolate(frequency, filter_frequency, loads) * to_phase, carrier)
    if node:
        densities["varactor_filter"] = budget.phase_to_time(
            budget.interpolate(frequency, filter_frequency, varactor) * to_phase, carrier)

    # reference and feedback edges
    detector_found = edges(corner, lock.band, detector_circuit(corner, lock.vctrl), detector_stages(),
                           "detector_edges")
    reference_side = edge_densities(detector_found, fref, frequency)
    found = edges(corner, lock.band, divider_circuit(corner, lock.band), divider_stages(), "divider_edges")
    reference_side.update(edge_densities([edge for edge in found if not edge.group.startswith("qdiv")], fref,
                                         frequency))
    for group in ("ref_in", "pfd", "dividers"):
        densities[group] = sum(worst_cases(reference_side[group], closed).values()) * closed

    # qdiv and obuf, at I and at Q, unshaped
    outputs = edge_densities([edge for edge in found if edge.group.startswith("qdiv")], output_rate, frequency)
    paths = {group: worst_cases(stages, 1.0) for group, stages in outputs.items()}
    worst, _ = budget.worst_path({group: [budget.integrate(frequency, density) for density in stages.values()]
                                  for group, stages in paths.items()})
    densities["qdiv_obuf"] = sum(paths[worst].values())

    jitters = {name: budget.rms_jitter(frequency, density) for name, density in densities.items()}
    if silent := [name for name, jitter in jitters.items() if not jitter > 0]:
        raise BenchError(f"no noise from {', '.join(silent)}")
    total, parts = budget.shares(jitters)
    write_spectra(corner.folder / "noise_spectra.txt", frequency, densities, budget.phase_to_time(free, carrier),
                  output_rate)

    print("Random jitter here is an estimate from .noise of the blocks at their operating and switching points")
    print("and from the oscillator's impulse sensitivity, not from a noise transient. The reference source is")
    print("taken as noiseless. qdiv and obuf add their jitter unshaped by the loop.")
    print(f"band = {lock.band}")
    print(f"vctrl_v = {lock.vctrl:.4f}")
    print(f"kvco_mhz_per_v = {loop.kvco / 1e6:.2f}")
    print(f"icp_up_ua = {lock.icp_up * 1e6:.2f}")
    print(f"icp_down_ua = {lock.icp_down * 1e6:.2f}")
    print(f"pump_up_on_ps = {lock.up_on * 1e12:.1f}")
    print(f"pump_down_on_ps = {lock.down_on * 1e12:.1f}")
    print(f"bandwidth_mhz = {linear.bandwidth(loop) / 1e6:.4f}")
    print(f"phase_margin_deg = {linear.phase_margin(loop):.3f}")
    print(f"vco_free_running_ghz = {oscillator.frequency / 1e9:.4f}")
    for group, density in [("", sum(oscillator.sources.values()))] + sorted(oscillator.sources.items()):
        prefix = f"vco_{group}_" if group else "vco_"
        levels_dbc = 10 * np.log10(budget.interpolate(GROUP_OFFSETS, oscillator.offsets, density) / 2)
        for offset, level in zip(GROUP_OFFSETS, levels_dbc):
            print(f"{prefix}l{offset / 1e6:g}mhz_dbc_per_hz = {level:.2f}")
    for line in oscillator_noise.modulation_lines(oscillator, "vco_", GROUP_OFFSETS):
        print(line)
    worst_edge = {}
    for edge, rate in [(edge, fref) for edge in detector_found] + [
            (edge, output_rate if edge.group.startswith("qdiv") else fref) for edge in found]:
        worst_edge[edge.name] = max(worst_edge.get(edge.name, 0.0), per_edge(edge, rate))
    for name, value in worst_edge.items():
        print(f"edge_{name}_fs = {value * 1e15:.2f}")
    print(f"qdiv and obuf: the worse output is {'I' if worst.endswith('_i') else 'Q'}.")
    for name, jitter in jitters.items():
        print(f"rj_{name}_fs = {jitter * 1e15:.1f}")
        print(f"share_{name}_pct = {parts[name] * 100:.1f}")
    print(f"rj_ps = {total * 1e12:.4f}")
    print(f"cpu_s = {cpu_seconds():.0f}")


def per_edge(edge, rate):
    """rms time error of one edge in s: its density integrated from 10 kHz to half the rate."""
    band = (1e4, rate / 2)
    frequency = budget.grid(band, points=401)
    return math.sqrt(budget.integrate(frequency, budget.edge_timing(frequency, edge.frequency, edge.density, rate,
                                                                      edge.window, edge.current), band))


def main():
    return run(noise)


if __name__ == "__main__":
    sys.exit(main())
