"""Quadrature path of the duty and quad benches: qdiv from a tank-like source to the lane loads and qed."""

import os
import sys

import numpy as np

from dawnquad import deck
from dawnquad import waveform as wf
from dawnquad.deck import CONTROL, REFERENCE_EDGE, BenchError

INPUT = 7.84e9
OUTPUT = INPUT / 2
# drive over lane clock at each rate
DIVISION = {"half": 2, "quarter": 4}

AMPLITUDE = 0.4
SOURCE_IMPEDANCE = 50.0
# iref from a bench current source of 50 uA with 1 MOhm across it
IREF = 50e-6
IREF_IMPEDANCE = 1e6

# Steps a drive cycle, fixed. At 25 (5.1 ps, 50 an output cycle) a typical
# mismatch run's skew, duty, swing and XOR average lay 0.010 deg, 0.01 %,
# 1.1 mV and 0.001 mV from a run at 50, in half the time (doc/failures.rst).
STEPS = 25
FREQUENCY_TOLERANCE = 1e-3

# The quadrature rows name no reference frequency. The comparator clock then
# runs at the top of its range, half of a 250 MHz reference.
REFERENCE_MHZ = 250

# The XOR's two tails carry 1.2 mA into its two 350 ohm loads, so its
# outputs and the average sit about 0.21 V below vdd.
DETECTOR_DROP = 0.21

# obuf's output common mode and load: 4 mA into two 132 ohm loads, with the
# lane loads, put the lanes about 0.35 V below vdd at typical
LANE_DROP = 0.35
LANE_IMPEDANCE = 132.0

LANES = ("i_p", "i_n", "q_p", "q_n")

# qpre's outputs, which obuf takes through coupling capacitors
QUARTER = ("quarter_i_p", "quarter_i_n", "quarter_q_p", "quarter_q_n")

# qpre's 1.75 mA tails into 330 ohm loads
QUARTER_DROP = 0.29

# The quarter-rate decks start obuf's coupling capacitors holding qpre's own
# DC output differences, read from a short run, since their 3.5 ns corner
# would otherwise still be settling in the measured cycles.
COUPLING_SETTLE = 3
COUPLING_MEASURED = 4
# its window ends on the last measured cycle's edge
COUPLING_TAIL = 0.25

DETECTOR = ("xqed i_p i_n q_p q_n clk dec chop swap short ofs4 ofs3 ofs2 ofs1 ofs0 "
            "xofs4 xofs3 xofs2 xofs1 xofs0 qed_en ib_qed vdd vss qed")

CLOCKS = ("far_i", "far_q")


class Corner(deck.Corner):
    def __init__(self, environ):
        super().__init__({"SIGNOFF_FREF_MHZ": str(REFERENCE_MHZ), **environ})

    @property
    def clock_period(self):
        return 2.0 / self.fref


def output(rate="half"):
    """The lane clock's frequency at a rate."""
    if rate not in DIVISION:
        raise BenchError(f"no rate {rate!r}, only {' and '.join(DIVISION)}")
    return INPUT / DIVISION[rate]


def run(bench):
    """Run bench on the corner that signoff sets, and exit non-zero if a simulation fails."""
    try:
        bench(Corner(os.environ))
    except (BenchError, wf.MeasurementError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


def trim_levels(code, name="trim"):
    """trim5 to trim0 (or qtrim5 to qtrim0) for a signed code: bit 5 picks the Q bank, the rest its size."""
    if not -31 <= code <= 31 or int(code) != code:
        raise BenchError(f"{name} code {code} is not an integer from -31 to +31")
    word = (32 if code > 0 else 0) | abs(int(code))
    return {f"{name}{k}": (word >> k) & 1 for k in range(6)}


def rate_levels(code, rate="half"):
    """rate, trim and qtrim with the code on the running rate's bank and the other bank at 0."""
    output(rate)
    quarter = rate == "quarter"
    return {"rate": int(quarter), **trim_levels(0 if quarter else code), **trim_levels(code if quarter else 0, "qtrim")}


def ofs_levels(code):
    if not 0 <= code <= 31 or int(code) != code:
        raise BenchError(f"ofs code {code} is not an integer from 0 to 31")
    return {f"ofs{k}": (int(code) >> k) & 1 for k in range(5)}


def xofs_levels(code):
    if not 0 <= code <= 31 or int(code) != code:
        raise BenchError(f"xofs code {code} is not an integer from 0 to 31")
    return {f"xofs{k}": (int(code) >> k) & 1 for k in range(5)}


def set_codes(vdd, levels):
    """Control lines that set code sources, each level 0 or 1."""
    return "".join(f"alter v{name} dc = {vdd * value:g}\n" for name, value in levels.items())


def code_sources(vdd):
    """Code sources with the trim at 0, both swaps low and ofs and xofs at their reset value 16."""
    codes = {**trim_levels(0), **ofs_levels(16), **xofs_levels(16), "chop": 0, "swap": 0, "short": 0, "qed_en": 1}
    return [f"v{name} {name} 0 {vdd * value:g}" for name, value in codes.items()]


def rate_sources(vdd, rate="half"):
    """rate and the quarter-rate trim, both static levels, with the quarter code at 0."""
    levels = rate_levels(0, rate)
    return [f"v{name} {name} 0 {vdd * levels[name]:g}" for name in ("rate", *trim_levels(0, "qtrim"))]


def clock_source(corner):
    """The comparator clock, high (reset) first, falling 2 ns in."""
    vdd, period = corner.vdd, corner.clock_period
    return [f"vclock clock_source 0 pulse({vdd:g} 0 2n {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} "
            f"{period / 2 - REFERENCE_EDGE:g} {period:g})",
            f"rclock clock_source clk {SOURCE_IMPEDANCE:g}"]


def bias_source():
    """iref from a bench current source, and pd low."""
    return [f"iiref vdd iref {IREF:g}", f"riref iref vss {IREF_IMPEDANCE:g}", "vpd pd 0 0"]


# The bias block's outputs that no block of the bench takes are loaded as in
# the top, ib_cp and ib_vco by a diode like cp's and vco's own.
BIAS_LOADS = (
    "xload_ib_cp ib_cp ib_cp vss vss sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u",
    "xload_ib_vco ib_vco ib_vco vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u",
)
BIAS_WIRES = ("ib_cp", "ib_vco", "ib_qdiv", "ib_div2", "ib_qed", "ib_obuf_i", "ib_obuf_q",
              "vsearch", "vb_var1", "vb_var2", "vb_var3", "vb_pre_i", "vb_pre_q", "vb_dummy")
BLOCK = ("xbias iref ib_cp ib_vco ib_qdiv ib_div2 ib_qed ib_obuf_i ib_obuf_q vsearch vb_var1 vb_var2 vb_var3 "
         "vb_pre_i vb_pre_q vb_dummy pd rate vdd vss bias")


def bench_sources(corner):
    """The bias reference, code sources and comparator clock that every deck of the detector takes."""
    return ["* bias reference", *bias_source(), "", "* codes", *code_sources(corner.vdd), "",
            "* comparator clock", *clock_source(corner), ""]


def detector_start(vdd):
    """The detector's filter starts at its common mode. From the XOR's static output at the operating point it
    would take 50 ns to come back."""
    common = vdd - DETECTOR_DROP
    return " ".join(f"v(xqed.{node})={common:g}" for node in ("mid_p", "mid_n", "avg_p", "avg_n"))


def lane_start(vdd):
    """The lanes start at obuf's common mode, so that qed's input coupling holds no difference at the start.

    From the latches' static state at the operating point, the coupling (a
    3 ns corner) held 180 mV across the quarter-rate lanes and took the XOR
    average 2.8 mV (0.6 degree) off after 4 ns, where half rate was within
    0.2 mV.
    """
    return " ".join(f"v({net})={vdd - LANE_DROP:g}" for net in LANES)


def quarter_start(vdd):
    """qpre's outputs start level, so that obuf's input coupling holds no difference at the start.

    From the latches' static state the coupling capacitors charged to qpre's
    full swing, and the 3.5 ns corner of obuf's gate bias had not let it go
    by the end of the settling cycles.
    """
    return " ".join(f"v({net})={vdd - QUARTER_DROP:g}" for net in QUARTER)


def coupling_start(vdd, offsets):
    """obuf's quarter-rate gates, so that its coupling capacitors start holding qpre's DC differences (I, Q)."""
    common = vdd - QUARTER_DROP
    return " ".join(f"v(xobuf_{side}.quarter_gate_p)={common - offset / 2:g} "
                    f"v(xobuf_{side}.quarter_gate_n)={common + offset / 2:g}"
                    for side, offset in zip(("i", "q"), offsets))


def coupling_offsets(corner):
    """qpre's DC output differences (I, Q) in volts at quarter rate with every code at its start value."""
    body = (circuit(corner, rate="quarter") + CONTROL + "save " + " ".join(QUARTER) + "\n"
            + transient("coupling", COUPLING_SETTLE + COUPLING_MEASURED + COUPLING_TAIL, ["quarter_i", "quarter_q"],
                        "quarter")
            + ".endc")
    table = corner.run("coupling", body, ["time", "quarter_i", "quarter_q"])
    period = 1.0 / output("quarter")
    edges = np.arange(COUPLING_SETTLE + COUPLING_MEASURED + 1) * period
    end = (COUPLING_SETTLE + COUPLING_MEASURED) * period
    return tuple(wf.mean_over_cycles(table["time"], table[name], edges, end, COUPLING_MEASURED)
                 for name in ("quarter_i", "quarter_q"))


def circuit(corner, divider=True, detector=True, rate="half", coupling=None, level_lanes=False):
    """The bench circuit with its sources and every code at its start value.

    divider=False leaves out div2 with its dummy and quarter-rate buffers,
    qpre and div8's first stage, and detector=False leaves out qed, for
    comparisons with lighter loads at half rate. coupling holds qpre's DC
    output differences from coupling_offsets() for a quarter-rate start.
    level_lanes starts the lanes at obuf's common mode at half rate too, as
    they always start at quarter rate.
    """
    vdd = corner.vdd
    output(rate)
    if rate != "half" and not divider:
        raise BenchError("the quarter-rate lanes come from div2, which an unloaded circuit leaves out")

    # The kit draws mismatch in the order of the instances. qed comes first,
    # so that it draws the same here as in the detector's own deck, and the
    # blocks that a lighter run leaves out come after qdiv and obuf, so that
    # these keep their draws without them (with qed left out, they draw
    # anew). qpre comes after div2 and div8's first stage, so that it moves
    # none of their draws, and goes with div2, whose buffers and bias line it
    # hangs on. bias comes last, so that a change inside it moves no other
    # block's draws.
    lines = [
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        "",
        "* tank-like drive around vdd",
        f"vdrive_p drive_p vdd sin(0 {AMPLITUDE:g} {INPUT:g} 0 0 0)",
        f"vdrive_n drive_n vdd sin(0 {AMPLITUDE:g} {INPUT:g} 0 0 180)",
        f"rdrive_p drive_p tank_p {SOURCE_IMPEDANCE:g}",
        f"rdrive_n drive_n tank_n {SOURCE_IMPEDANCE:g}",
        "",
        *bench_sources(corner),
        "* rate and quarter-rate trim",
        *rate_sources(vdd, rate),
        "",
        "* detector, dividers and buffers",
    ]
    if detector:
        lines.append(DETECTOR)
    lines += [
        "xqdiv tank_p tank_n div_i_p div_i_n div_q_p div_q_n trim5 trim4 trim3 trim2 trim1 trim0 ib_qdiv vb_pre_i vb_pre_q vdd vss qdiv",
        "xobuf_i div_i_p div_i_n quarter_i_p quarter_i_n i_p i_n rate ib_obuf_i vdd vss obuf",
        "xobuf_q div_q_p div_q_n quarter_q_p quarter_q_n q_p q_n rate ib_obuf_q vdd vss obuf",
    ]
    if divider:
        lines += [
            "xdiv2 div_i_p div_i_n div_q_p div_q_n d2 quarter_buf_i_p quarter_buf_i_n quarter_buf_q_p quarter_buf_q_n "
            "rate ib_div2 vb_dummy vdd vss div2",
            "xdiv8_first d2 q1 vdd vss div8_first",
            "xqpre quarter_buf_i_p quarter_buf_i_n quarter_buf_q_p quarter_buf_q_n quarter_i_p quarter_i_n "
            "quarter_q_p quarter_q_n qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0 rate ib_div2 vdd vss qpre",
        ]
    lines += [
        "",
        "* lane loads",
        *(f"xlane_{net} {net} far_{net} vss lane_load" for net in LANES),
        "",
        "* bias",
        *BIAS_LOADS,
        BLOCK,
        "",
        "* wires of the top level",
        "cw_tank_p tank_p vss 4.5f",
        "cw_tank_n tank_n vss 4.5f",
        *(f"cw_div_{net} div_{net} vss 7.5f" for net in LANES),
        *(f"cw_{net} {net} vss 4.5f" for net in LANES),
        *(f"cw_{net} {net} vss 15f" for net in BIAS_WIRES),
        "cw_clk clk vss 30f",
    ]
    if divider:
        lines += [
            "cw_d2 d2 vss 3f",
            "* div8's own wires on d2 and q1, which its first stage drives alone here",
            "cw_d2_div8 d2 vss 2f",
            "cw_q1 q1 vss 4f",
            *(f"cw_quarter_buf_{net} quarter_buf_{net} vss 4.5f" for net in LANES),
            *(f"cw_quarter_{net} quarter_{net} vss 7.5f" for net in LANES),
        ]

    # Both CML dividers are symmetric, so a balanced start would never toggle.
    start = ["v(xqdiv.latch_i_p)=1.0 v(xqdiv.latch_i_n)=0.8 v(xqdiv.latch_q_p)=1.0 v(xqdiv.latch_q_n)=0.8"]
    if divider:
        start.append("v(xdiv2.master_p)=1.0 v(xdiv2.master_n)=0.8")
    if detector:
        start.append(detector_start(vdd))
    # the duty bench at half rate keeps the start that its settling was
    # measured from
    if rate == "quarter" or level_lanes:
        start.append(lane_start(vdd))
    if rate == "quarter":
        start.append(quarter_start(vdd))
        if coupling is not None:
            start.append(coupling_start(vdd, coupling))
    lines += ["", ".ic " + "\n+ ".join(start), ""]
    return "\n".join(lines)


def detector_circuit(corner):
    """qed and bias with the codes and clock of circuit(), the lanes held at obuf's common mode through obuf's load
    resistance."""
    vdd = corner.vdd
    lines = [
        f"vvdd vdd 0 {vdd:g}",
        "vvss vss 0 0",
        "",
        *bench_sources(corner),
        "vrate rate 0 0",
        "* detector",
        DETECTOR,
        "",
        "* lanes at rest",
        f"vlane lane 0 {vdd - LANE_DROP:g}",
        *(f"rlane_{net} lane {net} {LANE_IMPEDANCE:g}" for net in LANES),
        *(f"xlane_{net} {net} far_{net} vss lane_load" for net in LANES),
        "",
        "* bias",
        *BIAS_LOADS,
        BLOCK,
        "",
        "* wires of the top level",
        *(f"cw_{net} {net} vss 4.5f" for net in LANES),
        *(f"cw_{net} {net} vss 15f" for net in BIAS_WIRES),
        "cw_clk clk vss 30f",
        "",
        ".ic " + detector_start(vdd),
        "",
    ]
    return "\n".join(lines)


DERIVED = {
    "far_i": "v(far_i_p) - v(far_i_n)",
    "far_q": "v(far_q_p) - v(far_q_n)",
    "quarter_i": "v(quarter_i_p) - v(quarter_i_n)",
    "quarter_q": "v(quarter_q_p) - v(quarter_q_n)",
    "xor": "v(xqed.xor_p) - v(xqed.xor_n)",
    "common": "(v(xqed.xor_p) + v(xqed.xor_n)) / 2",
}


def transient(name, cycles, vectors, rate="half"):
    """Control lines for a run of cycles output cycles, written to NAME.txt."""
    step = 1.0 / INPUT / STEPS
    stop = cycles / output(rate)
    lines = [f"tran {step:g} {stop:g} 0 {step:g}"]
    lines += [f"let {vector} = {DERIVED[vector]}" for vector in vectors if vector in DERIVED]
    lines.append(f"wrdata {name}.txt {' '.join(vectors)}")
    return "\n".join(lines) + "\n"


def window(settle, measured, rate="half"):
    """Start and stop of the measured output cycles."""
    return settle / output(rate), (settle + measured) / output(rate)


def lane_clocks(table, settle, measured, rate="half"):
    """Duty cycles, smallest swings and the quadrature skew at the lane loads' far ends."""
    time = table["time"]
    frequency = output(rate)
    start, stop = window(settle, measured, rate)
    lowest, highest, smallest, duties, swings = wf.clock_figures(
        time, [table[name] for name in CLOCKS], frequency, start, stop, FREQUENCY_TOLERANCE)
    skew = wf.quadrature_skew(time, table["far_i"], table["far_q"], frequency, start, measured)
    rise, fall = wf.edge_skews(time, table["far_i"], table["far_q"], frequency, start, stop)
    return {"lowest": lowest, "highest": highest, "smallest": smallest, "duty": duties, "swing": swings,
            "skew": skew, "skew_rise": rise, "skew_fall": fall}


def detector_average(table, settle, measured, rate="half"):
    """Mean of the XOR's differential output over the measured cycles."""
    start, stop = window(settle, measured, rate)
    return wf.integral(table["time"], table["xor"], start, stop) / (stop - start)
