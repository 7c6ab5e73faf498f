"""Quadrature trim closed on transistors: dq_ctrl through d_cosim around qdiv, obuf, div2, qpre and qed."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from dawnquad import quadrature as qd
from dawnquad import waveform as wf
from dawnquad.deck import CONTROL, LANE_LOAD, OPTIONS, REFERENCE_EDGE, ROOT, BenchError

FOLDER = ROOT / "build" / "work_cosim"
CSV = ROOT / "runs" / "quad_cosim.csv"
QUARTER_CSV = ROOT / "runs" / "quad_cosim_quarter.csv"
RTL = ROOT / "rtl"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
EXTRACTED = ROOT / "build" / "extracted" / "qdiv.merged.spice"
SCHEMATICS = ("div2", "qpre", "div8", "qed", "obuf", "bias")
CONTROLLER = "dq_ctrl"

# typical corner, one mismatch sample drawn as signoff draws sample 1
SAMPLE = 1
VDD = 1.2
TEMPERATURE = 27

# The controller's clock is half the reference, and the reference is the
# drive over 32, so fb from a digital source at the reference counts exactly
# what a locked loop would.
REFERENCE = qd.INPUT / 32
CLOCK_PERIOD = 2 / REFERENCE

# A second harmonic in the tank's differential voltage moves its rising and
# falling crossings apart, and qdiv turns that duty error into I/Q skew. At
# 24 and 48 mV a side this sample's skew at code 0 is 2.2 and 3.2 degrees,
# and 44 mV (a tenth of the fundamental) puts it at 3.0.
HARMONIC = 44e-3

# edges and delays of the digital side
GATE = 1e-12
CODE_EDGE = 50e-12
FB_DELAY = 1e-9

# register writes: the BAND override with band 8, and at quarter rate CTRL
# with rate set and the other fields at their reset values, which takes
# effect once start-up has ended
BAND = 2
CTRL = 0
STATUS = 1
BAND_WRITE = 0x88
CTRL_QUARTER = 0x38
WRITE_CLOCK = 12
RATE_CLOCK = 14
WRITES = {"half": ((WRITE_CLOCK, BAND, BAND_WRITE),),
          "quarter": ((WRITE_CLOCK, BAND, BAND_WRITE), (RATE_CLOCK, CTRL, CTRL_QUARTER))}

# The drive stays at zero and the dividers' bias at STOPPED_BIAS until
# DRIVE_LEAD clk cycles before the trim search, since running dividers would
# cost as many steps as the search itself. A CML latch pair left biased
# without its clock runs free, and with no bias at all its mirror nodes
# float. qdiv and div2 then take DIVIDER_BIAS from ramped sources of their
# own, and the bias block's outputs for them stay idle.
STOPPED_BIAS = 1e-6
DIVIDER_BIAS = 50e-6
BIAS_RAMP = 2e-9
DRIVE_LEAD = 8

# ngspice keeps one maximum step for a whole run, so the quiet phases run
# with QUIET_STEP, and once the drive starts an isolated pair of sines in
# quadrature on two capacitors holds the step through the truncation error
# that they leave, with no breakpoints. A triangle source whose corners the
# simulator had to land on did the same at twice the iterations, since every
# corner is a breakpoint followed by a short step. At PACE the running
# circuit steps 6.2 ps (median, about 20 a drive cycle), and its lane skew
# and XOR average lay 0.017 deg and 0.002 mV from a run at fixed steps of
# STEP (doc/failures.rst).
STEP = 1 / qd.INPUT / 50
QUIET_STEP = 0.5e-9
PACE = 20e9

# sequencer states and trim timing in clk cycles
STATE_TRIM = 6
STATE_TRACKING = 7
DECIDE_CLK = 12
TRACK_GROUP_CLK = 16 * DECIDE_CLK
TRACK_GROUPS = 1
END_MARGIN = 4

# skew sweep around the final code, in output cycles of each rate
# The quarter rate's counts keep the half rate's settling time.
SWEEP_SPAN = 2
SETTLE = {"half": 16, "quarter": 8}
MEASURED = {"half": 8, "quarter": 4}

# timeline length, which at quarter rate holds start-up and the rate change
TIMELINE = {"half": 15e-6, "quarter": 20e-6}

CODE_NAMES = [f"trim{k}" for k in range(6)] + [f"qtrim{k}" for k in range(6)] + [f"ofs{k}" for k in range(5)] \
    + [f"xofs{k}" for k in range(5)] + ["chop", "swap", "short", "qed_en", "rate"]

OUTPUT_BITS = 44


def header(sample=SAMPLE):
    """The kit's typical libraries with mismatch, and the sample's seed."""
    models = KIT / "models"
    return "\n".join([
        f"* typ sample {sample}",
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {models}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib res_typ_mismatch",
        f".lib {models}/cornerCAP.lib cap_typ_mismatch",
        f".lib {models}/cornerHBT.lib hbt_typ_mismatch",
        f".lib {models}/cornerDIO.lib dio_tt",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={sample} rshunt=1e9",
        f".temp {TEMPERATURE}",
        f".param vdd={VDD:g}",
        ""])


def blocks():
    """The extracted qdiv and the other blocks' schematics."""
    paths = [EXTRACTED] + [ROOT / "spice" / f"{name}.sp" for name in SCHEMATICS]
    for path in paths:
        if not path.exists():
            raise BenchError(f"{path} is missing")
    return "".join(f".include {path}\n" for path in paths)


def spice_init(folder):
    """The kit's compiled models for ngspice, loaded from a .spiceinit of the run's own."""
    osdi = KIT / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")]
    init = folder / "init"
    init.mkdir(parents=True, exist_ok=True)
    (init / ".spiceinit").write_text("\n".join(lines) + "\n")
    return init


def ngspice(folder, name, body, init):
    """Write NAME.sp with the header and blocks, run it, and fail on any error in its log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* dawnquad {name} at typ sample {SAMPLE}\n{header()}\n{blocks()}"
                    f".include {LANE_LOAD}\n{OPTIONS}\n{body}\n.end\n")
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(init)}
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    for marker in ("Error", "error:", "Timestep too small", "aborted"):
        if marker in text:
            raise BenchError(f"{name}: ngspice says '{marker}', see {log}")
    if status != 0:
        raise BenchError(f"{name}: ngspice exited {status}, see {log}")
    return text


class Corner(qd.Corner):
    """The quadrature circuit's corner at the reference that matches the drive."""

    def __init__(self, folder):
        super().__init__({"SIGNOFF_HEADER": os.devnull, "SIGNOFF_NETLIST": os.devnull, "SIGNOFF_DIR": str(folder),
                          "SIGNOFF_VDD": f"{VDD:g}", "SIGNOFF_FREF_MHZ": f"{REFERENCE / 1e6:.9g}",
                          "SIGNOFF_CORNER": f"typ sample {SAMPLE}"})


def replace_once(text, pattern, replacement):
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise BenchError(f"the quadrature circuit has {len(found)} lines matching {pattern!r}, one expected")
    return re.sub(pattern, replacement, text, flags=re.M)


def drive(text, start):
    """The tank-like drive with its second harmonic, both held at zero until start."""
    for side, phase in (("p", 0), ("n", 180)):
        text = replace_once(
            text, rf"^vdrive_{side} drive_{side} vdd sin\(.*\)$",
            f"vdrive_{side} drive_{side} harmonic_{side} sin(0 {qd.AMPLITUDE:g} {qd.INPUT:g} {start:.12g} 0 {phase})\n"
            f"vharmonic_{side} harmonic_{side} vdd sin(0 {HARMONIC:g} {2 * qd.INPUT:g} {start:.12g} 0 {phase + 90})")
    return text


def analog(corner, start=0.0, rate="half"):
    """The quadrature circuit with the harmonic in its drive, its code, rate and clock sources removed.

    With start, the drive waits until then and the dividers' bias steps up
    just before it.
    """
    text = drive(qd.circuit(corner, rate=rate), start)
    if start > 0:
        rise = start - 2 * BIAS_RAMP
        text = replace_once(text, r"^xbias iref ib_cp ib_vco ib_qdiv ib_div2 ", "xbias iref ib_cp ib_vco idle_qdiv idle_div2 ")
        text += "".join(f"i{line} vdd ib_{line} pwl(0 {STOPPED_BIAS:g} {rise:.12g} {STOPPED_BIAS:g} "
                        f"{rise + BIAS_RAMP:.12g} {DIVIDER_BIAS:g})\n" for line in ("qdiv", "div2"))
    for name in CODE_NAMES:
        text = replace_once(text, rf"^v{name} {name} 0 \S+\n", "")
    return replace_once(text, r"^vclock clock_source 0 pulse\(.*\)\n", "")


def reference_source():
    """Reference, clk at half its rate, and fb a fixed delay after the reference."""
    period = 1 / REFERENCE
    return "\n".join([
        f"vreference reference 0 pulse(0 {VDD:g} 1n {REFERENCE_EDGE:g} {REFERENCE_EDGE:g} "
        f"{period / 2 - REFERENCE_EDGE:.12g} {period:.12g})",
        "areference [reference] [d_reference] level_bridge",
        f".model level_bridge adc_bridge(in_low={VDD / 2:g} in_high={VDD / 2:g} rise_delay={GATE:g} fall_delay={GATE:g})",
        "aclk d_reference d_clk half",
        f".model half d_fdiv(div_factor=2 high_cycles=1 i_count=0 rise_delay={GATE:g} fall_delay={GATE:g})",
        "afb d_reference d_fb feedback",
        f".model feedback d_buffer(rise_delay={FB_DELAY:g} fall_delay={FB_DELAY:g})",
        ""])


def port_levels(writes):
    """Each register port bit (we, address, data) while idle and during each write, as 0 or 1.

    writes holds (clk edge, address, data) in rising order of the edge, and
    STATUS is read between them.
    """
    edges = [clock for clock, _, _ in writes]
    if any(later - earlier < 2 for earlier, later in zip(edges, edges[1:])):
        raise BenchError("register writes need rising clk edges at least two apart")
    bits = {"we": (0, [1] * len(writes))}
    bits.update({f"address{k}": (STATUS >> k & 1, [address >> k & 1 for _, address, _ in writes])
                 for k in range(3)})
    bits.update({f"data{k}": (0, [data >> k & 1 for _, _, data in writes]) for k in range(8)})
    return bits


def port_node(name, idle, during):
    """The digital node of a register port bit, tied where it never changes."""
    if all(value == idle for value in during):
        return "d_one" if idle else "d_zero"
    return f"d_{name}"


def register_writes(writes):
    """Sources of the register port bits that change, each write held for one clk cycle around its edge."""
    # A write's corners sit 0.3 of a reference period after the reference's
    # falling edge. 0.75 clk before the edge put them on the falling edge
    # itself, a hair apart from its breakpoint, and the quarter-rate run
    # stopped there with a timestep too small.
    edge = 10e-12
    lines = []
    for name, (idle, during) in port_levels(writes).items():
        if port_node(name, idle, during) in ("d_one", "d_zero"):
            continue
        points = [(0.0, idle)]
        for (clock, _, _), value in zip(writes, during):
            start = 1e-9 + (clock - 0.7) * CLOCK_PERIOD
            stop = start + CLOCK_PERIOD
            points += [(start, idle), (start + edge, value), (stop, value), (stop + edge, idle)]
        pairs = " ".join(f"{moment:.12g} {VDD * value:g}" for moment, value in points)
        lines += [f"v{name} {name} 0 pwl({pairs})", f"a{name} [{name}] [d_{name}] level_bridge"]
    lines += [f".model inverter d_inverter(rise_delay={GATE:g} fall_delay={GATE:g})",
              "aone d_one high_tie",
              "azero d_zero low_tie",
              ".model high_tie d_pullup(load=1e-15)",
              ".model low_tie d_pulldown(load=1e-15)",
              ""]
    return "\n".join(lines)


def controller_instance(dec="d_dec", writes=WRITES["half"]):
    """d_cosim with every input and output in the wrapper's order, most significant first."""
    ports = {name: port_node(name, *levels) for name, levels in port_levels(writes).items()}
    data = [ports[f"data{k}"] for k in range(7, -1, -1)]
    address = [ports[f"address{k}"] for k in range(2, -1, -1)]
    inputs = data + address + [ports["we"], "d_zero", "d_zero", dec, "d_fb", "d_rst_n", "d_clk"]
    outputs = (["d_rate"] + [f"d_qtrim{k}" for k in range(5, -1, -1)]
               + [f"d_xofs{k}" for k in range(4, -1, -1)] + ["d_swap"]
               + [f"d_rdata{k}" for k in range(7, -1, -1)]
               + ["d_err", "d_lock", "d_pd", "d_qed_en", "d_narrow"]
               + [f"d_ofs{k}" for k in range(4, -1, -1)] + ["d_short", "d_chop", "d_hold"]
               + [f"d_trim{k}" for k in range(5, -1, -1)] + [f"d_band{k}" for k in range(3, -1, -1)])
    if len(inputs) != 18 or len(outputs) != OUTPUT_BITS:
        raise BenchError("the controller's vectors do not match its wrapper")
    return "\n".join([
        "vreset reset 0 pwl(0 0 2n 0 2.01n {:g})".format(VDD),
        "areset [reset] [d_rst_n] level_bridge",
        f"actrl [{' '.join(inputs)}]",
        f"+ [{' '.join(outputs)}] controller",
        f'.model controller d_cosim simulation="ivlng" sim_args=["{CONTROLLER}"] delay={GATE:g}',
        ""])


def code_bridges():
    """The controller's codes and clk into the analog side, with real edges."""
    names = CODE_NAMES
    return "\n".join([
        f"acodes [{' '.join('d_' + name for name in names)}]",
        f"+ [{' '.join(names)}] code_bridge",
        f".model code_bridge dac_bridge(out_low=0 out_high={VDD:g} out_undef={VDD / 2:g} input_load=1e-15 "
        f"t_rise={CODE_EDGE:g} t_fall={CODE_EDGE:g})",
        "aclock [d_clk] [clock_source] clock_bridge",
        f".model clock_bridge dac_bridge(out_low=0 out_high={VDD:g} out_undef={VDD / 2:g} input_load=1e-15 "
        f"t_rise={REFERENCE_EDGE:g} t_fall={REFERENCE_EDGE:g})",
        "adecision [dec] [d_dec] level_bridge",
        ""])


def pacer(start):
    """Two isolated sines in quadrature from start on, whose truncation error holds the step near 6 ps."""
    lines = []
    for k, phase in enumerate((0, 90)):
        lines += [f"vpace{k} pace{k} 0 sin(0 1 {PACE:g} {start - 1e-9:.12g} 0 {phase})",
                  f"rpace{k} pace{k} pace_cap{k} 1",
                  f"cpace{k} pace_cap{k} 0 1p"]
    return "\n".join(lines) + "\n"


# The monitor writes every change of the controller's outputs as it happens,
# so a run stopped early still shows how far the controller got.
MONITOR = """`timescale 1ns / 1ps
module cosim_monitor;
  integer handle;
  initial handle = $fopen("{log}", "w");
  always @(dq_ctrl_cosim.outputs_high or dq_ctrl_cosim.outputs) begin
    $fdisplay(handle, "%0.3f %b%b", $realtime, dq_ctrl_cosim.outputs_high, dq_ctrl_cosim.outputs);
    $fflush(handle);
  end
endmodule
"""


def compile_controller(folder, log_name):
    """Icarus build of dq_ctrl behind its wrapper, with a monitor writing log_name as a second root."""
    sources = sorted(str(path) for path in RTL.glob("*.sv"))
    if not sources:
        raise BenchError(f"no RTL in {RTL}")
    (folder / "cosim_monitor.sv").write_text(MONITOR.replace("{log}", log_name))
    log = folder / "iverilog.log"
    target = folder / CONTROLLER
    if target.exists():
        target.unlink()
    with open(log, "w") as handle:
        status = subprocess.run(["iverilog", "-g2012", "-o", CONTROLLER, "-s", "dq_ctrl_cosim", "-s", "cosim_monitor",
                                 *sources, "cosim_monitor.sv"], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    if status != 0 or not target.exists():
        raise BenchError(f"iverilog exited {status}, see {log}")
    if (folder / log_name).exists():
        (folder / log_name).unlink()


def read_codes(path):
    """The monitor's log as (time in s, output word) pairs; fails on a garbled or unknown line."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    changes = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = re.fullmatch(r"(\d+\.\d+) ([01xz]{%d})" % OUTPUT_BITS, line.strip())
        if not match:
            raise BenchError(f"{path}:{number}: not a time and {OUTPUT_BITS} output bits")
        changes.append((float(match[1]) * 1e-9, match[2]))
    if not changes:
        raise BenchError(f"{path} holds no output change")
    times = [moment for moment, _ in changes]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise BenchError(f"{path}: time does not rise")
    return changes


def field(word, high, low=None):
    """Bits high..low of an output word written most significant first; None while any is unknown."""
    low = high if low is None else low
    bits = word[OUTPUT_BITS - 1 - high:OUTPUT_BITS - low]
    if re.search(r"[xz]", bits):
        return None
    return int(bits, 2)


def signed(word):
    """A sign-magnitude trim word as a signed code, bit 5 picking the Q bank; None while unknown."""
    return None if word is None else (word & 31) * (1 if word & 32 else -1)


def decode(word):
    """The controller's outputs that the run follows.

    running is the code of the running rate: trim at half rate, qtrim at
    quarter rate.
    """
    trim = field(word, 9, 4)
    qtrim = field(word, 42, 37)
    rate = field(word, 43)
    status = field(word, 30, 23)
    running = None if rate is None else signed(qtrim if rate else trim)
    return {"code": signed(trim), "trim_word": trim, "qcode": signed(qtrim), "rate": rate, "running": running,
            "ofs": field(word, 17, 13), "xofs": field(word, 36, 32),
            "chop": field(word, 11), "swap": field(word, 31), "short": field(word, 12), "qed_en": field(word, 19),
            "hold": field(word, 10), "lock": field(word, 21), "err": field(word, 22),
            "state": None if status is None else status >> 4, "err_trim": None if status is None else status >> 3 & 1}


def history(changes):
    """Decoded outputs after every change, with their times."""
    return [(moment, decode(word)) for moment, word in changes]


def first_time(decoded, key, value, since=0.0, rate=None):
    """First time from since on that an output has a value, at the given rate unless rate is None."""
    for moment, outputs in decoded:
        if moment >= since and outputs[key] == value and (rate is None or outputs["rate"] == rate):
            return moment
    raise BenchError(f"the controller never reached {key} = {value}"
                     + ("" if rate is None else f" with rate {rate}"))


def search_times(decoded, rate="half"):
    """Start of the running rate's trim search and of tracking after it.

    At quarter rate this is the search that the rate change starts, after
    start-up's own at half rate.
    """
    level = int(rate == "quarter")
    trim = first_time(decoded, "state", STATE_TRIM, rate=level)
    return trim, first_time(decoded, "state", STATE_TRACKING, since=trim, rate=level)


def timeline_deck(stop, rate="half"):
    """The digital side alone, dec held low, to time the sequence."""
    return "\n".join([reference_source(), register_writes(WRITES[rate]), controller_instance("d_zero", WRITES[rate]),
                      CONTROL + f"tran 1n {stop:.12g} 0 1n\n.endc"])


def timeline(folder, init, rate="half"):
    """Times at which the running rate's trim search and tracking start, from a run without transistors."""
    compile_controller(folder, "timeline_codes.log")
    ngspice(folder, "timeline", timeline_deck(TIMELINE[rate], rate), init)
    return search_times(history(read_codes(folder / "timeline_codes.log")), rate)


# ngspice cuts trtol to 1 when XSPICE devices are present, which took the
# running phases to about 0.5 ps a step. The bridges here carry no analog
# state of their own, so the usual 7 is kept.
TRUNCATION = ".option xtrtol=7"


def cosim_deck(corner, start, stop, rate="half"):
    lines = [analog(corner, start, rate), reference_source(), register_writes(WRITES[rate]),
             controller_instance(writes=WRITES[rate]), code_bridges(), pacer(start), TRUNCATION, CONTROL,
             "save far_i_p far_i_n far_q_p far_q_n dec",
             f"tran {STEP:.9g} {stop:.12g} 0 {QUIET_STEP:g}",
             "let far_i = v(far_i_p) - v(far_i_n)",
             "let far_q = v(far_q_p) - v(far_q_n)",
             "wrdata cosim.txt far_i far_q v(dec)",
             ".endc"]
    return "\n".join(lines)


def plan(trim, tracking, groups=TRACK_GROUPS):
    """Drive start and stop of the closed run from the timeline."""
    # a quarter clk keeps the drive's start off the reference's corners
    start = trim - (DRIVE_LEAD + 0.25) * CLOCK_PERIOD
    stop = tracking + (1 + groups * TRACK_GROUP_CLK + END_MARGIN) * CLOCK_PERIOD
    return start, stop


def run_cosim(folder, init, start, stop, rate="half"):
    compile_controller(folder, "codes.log")
    began = time.time()
    ngspice(folder, "cosim", cosim_deck(Corner(folder), start, stop, rate), init)
    return time.time() - began


def sweep_deck(corner, codes, ofs, xofs, rate="half"):
    runs = []
    for swap in (0, 1):
        for code in codes:
            levels = {**qd.rate_levels(code, rate), **qd.ofs_levels(ofs), **qd.xofs_levels(xofs), "swap": swap}
            runs.append(qd.set_codes(corner.vdd, levels)
                        + qd.transient(sweep_name(code, swap), SETTLE[rate] + MEASURED[rate] + 1,
                                       ["far_i", "far_q"], rate))
    return (drive(qd.circuit(corner, rate=rate), 0.0) + CONTROL + "save far_i_p far_i_n far_q_p far_q_n\n"
            + "destroy all\n".join(runs) + ".endc")


def sweep_name(code, swap):
    return f"sweep_s{swap}_{'m' if code < 0 else 'p'}{abs(code)}"


def run_sweep(folder, init, codes, ofs, xofs, rate="half"):
    """Lane skew at each code of the rate's bank in both input-swap states."""
    ngspice(folder, "sweep", sweep_deck(Corner(folder), codes, ofs, xofs, rate), init)
    skews = {}
    for swap in (0, 1):
        for code in codes:
            table = wf.read_table(folder / f"{sweep_name(code, swap)}.txt", ["time", "far_i", "far_q"])
            skews[swap, code] = qd.lane_clocks(table, SETTLE[rate], MEASURED[rate], rate)["skew"]
    return skews


def crossing(codes, skews, near):
    """Code at which the skew, straight between codes, crosses zero nearest to near."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) < 2 or np.any(np.diff(codes) <= 0):
        raise BenchError("the sweep needs two or more rising codes")
    try:
        return near + wf.zero_crossing(codes - near, skews)
    except wf.MeasurementError as error:
        raise BenchError(f"the sweep does not cross quadrature: {error}") from None


def worst_skew(skews, code):
    """The larger lane skew magnitude of the two input-swap states at a code, since tracking toggles the swap."""
    missing = [swap for swap in (0, 1) if (swap, code) not in skews]
    if missing:
        raise BenchError(f"the sweep has no skew at code {code} with swap {missing[0]}")
    values = [skews[swap, code] for swap in (0, 1)]
    if not all(math.isfinite(value) for value in values):
        raise BenchError(f"a skew at code {code} is not finite")
    return max(abs(value) for value in values)


def final_outputs(decoded, stop):
    """The controller's outputs at the end of the run."""
    found = [outputs for moment, outputs in decoded if moment <= stop]
    if not found:
        raise BenchError("the monitor logged nothing before the stop")
    return found[-1]


def codes_after(decoded, since, key="code"):
    """Each trim code the tracker applied from since on, with its time."""
    steps = []
    for moment, outputs in decoded:
        if moment >= since and outputs[key] is not None and (not steps or steps[-1][1] != outputs[key]):
            steps.append((moment, outputs[key]))
    return steps


def search_start(decoded, rate="half"):
    """When the rate's trim search's first decision period begins: the detector on in state TRIM at that rate."""
    level = int(rate == "quarter")
    for moment, outputs in decoded:
        if (outputs["state"] == STATE_TRIM and outputs["qed_en"] == 1
                and outputs.get("rate", 0) == level):
            return moment
    raise BenchError("the controller never started the trim search")


def search_trials(decoded, rate="half"):
    """Trial code applied in each decision of the trim search that the log shows begun, and whether it ended.

    chop changes at every decision of the search, so decision n has begun
    once a change is logged at the start of its period and ended once one is
    logged at its end.
    """
    start = search_start(decoded, rate)
    period = DECIDE_CLK * CLOCK_PERIOD
    key = "running" if rate == "quarter" else "code"

    def logged(moment):
        return any(abs(seen - moment) < 0.25 * CLOCK_PERIOD for seen, _ in decoded)

    trials = []
    for n in range(24):
        if n > 0 and not logged(start + n * period):
            break
        during = [outputs for moment, outputs in decoded if moment <= start + (n + 0.5) * period]
        outputs = during[-1]
        if outputs["state"] != STATE_TRIM or outputs[key] is None:
            raise BenchError(f"decision {n} of the search ran outside state TRIM or with an unknown code")
        trials.append({"n": n, "state": n % 4, "chop": outputs["chop"], "swap": outputs["swap"],
                       "code": outputs[key], "ended": logged(start + (n + 1) * period)})
    return trials


def search_votes(trials):
    """The vote of each decision whose state has had its next turn: up when that turn kept the bit."""
    votes = []
    for trial in trials:
        n = trial["n"]
        if n + 4 >= len(trials):
            break
        bit = 5 - n // 4
        kept = (trials[n + 4]["code"] + 32) >> bit & 1
        votes.append({**trial, "up": kept})
    return votes


def lane_skew_at_end(folder, stop, rate="half"):
    """Lane skew over the last whole output cycles of the closed run, where the code holds."""
    table = wf.read_table(folder / "cosim.txt", ["time", "far_i", "far_q"])
    cycles = MEASURED[rate]
    frequency = qd.output(rate)
    start = stop - (cycles + 1) / frequency
    return wf.quadrature_skew(table["time"], table["far_i"], table["far_q"], frequency, start, cycles)


COLUMNS = ["generator", "corner", "sample", "qdiv", "harmonic_mv", "tracker_steps", "status", "simulated_us",
           "decisions_ended", "votes_away_from_quadrature", "ofs", "xofs", "code_searched", "code_final",
           "code_quadrature", "error_deg", "skew_closed_run_deg", "err_trim", "within_one_step", "wall_s"]


def record(path, row):
    """Append one row; a run that ended early leaves the columns it never reached empty."""
    unknown = set(row) - set(COLUMNS)
    if unknown:
        raise BenchError(f"no column for {', '.join(sorted(unknown))}")
    path.parent.mkdir(parents=True, exist_ok=True)
    fresh = not path.exists()
    if not fresh:
        with open(path, newline="") as handle:
            if next(csv.reader(handle), None) != COLUMNS:
                raise BenchError(f"{path} has other columns")
    with open(path, "a", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        if fresh:
            writer.writeheader()
        writer.writerow({name: row.get(name, "") for name in COLUMNS})


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stage", choices=["timeline", "cosim", "report", "sweep", "progress", "all"], nargs="?",
                        default="all",
                        help="all runs the timeline, the closed run and the report with its sweep")
    parser.add_argument("--rate", choices=sorted(WRITES), default="half", help="lane rate of the closed run")
    parser.add_argument("--folder", help=f"working folder, {FOLDER} with the rate appended unless given")
    parser.add_argument("--csv", help=f"record, {CSV.name} at half rate and {QUARTER_CSV.name} at quarter rate "
                                      "unless given")
    parser.add_argument("--groups", type=int, default=TRACK_GROUPS, help="tracker steps to run after the search")
    parser.add_argument("--codes", help="sweep only these codes, comma separated")
    parser.add_argument("--crossing", type=float, help="the sweep's quadrature code, for the progress stage")
    parser.add_argument("--stopped", help="record the progress stage's figures as a run stopped for this reason")
    arguments = parser.parse_args(argv)
    arguments.folder = arguments.folder or f"{FOLDER}_{arguments.rate}"
    arguments.csv = arguments.csv or str(QUARTER_CSV if arguments.rate == "quarter" else CSV)
    folder = Path(arguments.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    init = spice_init(folder)
    try:
        return stages(arguments, folder, init)
    except (BenchError, wf.MeasurementError, OSError, ValueError) as error:
        print(f"quad_cosim failed: {error}", file=sys.stderr)
        return 1


def print_sweep(codes, skews):
    for swap in (0, 1):
        for code in codes:
            print(f"skew_s{swap}_{'m' if code < 0 else 'p'}{abs(code)}_deg = {skews[swap, code]:.4f}")


def stages(arguments, folder, init):
    if arguments.stage == "sweep":
        if not arguments.codes:
            raise BenchError("the sweep stage needs --codes")
        codes = sorted(int(code) for code in arguments.codes.split(","))
        skews = run_sweep(folder, init, codes, 16, 16, arguments.rate)
        print_sweep(codes, skews)
        mean = [0.5 * (skews[0, code] + skews[1, code]) for code in codes]
        print(f"code_quadrature = {crossing(codes, mean, 0):.3f}")
        return 0

    if arguments.stage == "progress":
        return progress(arguments, folder)

    trim, tracking = timeline(folder, init, arguments.rate)
    start, stop = plan(trim, tracking, arguments.groups)
    print(f"trim_start_us = {trim * 1e6:.4f}")
    print(f"tracking_start_us = {tracking * 1e6:.4f}")
    print(f"drive_start_us = {start * 1e6:.4f}")
    print(f"stop_us = {stop * 1e6:.4f}")
    if arguments.stage == "timeline":
        return 0

    if arguments.stage in ("cosim", "all"):
        wall = run_cosim(folder, init, start, stop, arguments.rate)
        (folder / "cosim_wall.txt").write_text(f"{wall:.1f}\n")
        print(f"cosim_wall_s = {wall:.1f}")
        if arguments.stage == "cosim":
            return 0
    return report(arguments, folder, init, tracking, stop)


def identity(groups, rate="half"):
    target = "make quad-cosim" + (" RATE=quarter" if rate == "quarter" else "")
    return {"generator": f"{target} (python3 -m dawnquad.quad_cosim --rate {rate})", "corner": "typ",
            "sample": SAMPLE, "qdiv": "extracted", "harmonic_mv": f"{HARMONIC * 1e3:g}", "tracker_steps": groups}


def progress(arguments, folder):
    """How far a closed run got, from its monitor log, and which way each vote points from the sweep's crossing.

    Each state's search ends at its own threshold, which the detector's
    offsets move away from the crossing, so a vote near the crossing may
    point away from it and still be right for its state.
    """
    decoded = history(read_codes(folder / "codes.log"))
    reached = decoded[-1][0]
    end = decoded[-1][1]
    print(f"simulated_to_us = {reached * 1e6:.4f}")
    print(f"ofs = {end['ofs']}")
    trials = search_trials(decoded, arguments.rate)
    votes = search_votes(trials)
    wrong = 0
    for vote in votes:
        line = (f"decision {vote['n']:2d} state {vote['state']} chop {vote['chop']} swap {vote['swap']} "
                f"code {vote['code']:+3d} vote {'up' if vote['up'] else 'down'}")
        if arguments.crossing is not None:
            towards = vote["up"] == (vote["code"] < arguments.crossing)
            wrong += not towards
            line += f" ({'towards' if towards else 'away from'} quadrature)"
        print(line)
    for trial in trials[len(votes):]:
        print(f"decision {trial['n']:2d} state {trial['state']} chop {trial['chop']} swap {trial['swap']} "
              f"code {trial['code']:+3d} vote not yet seen{'' if trial['ended'] else ', running'}")
    ended = sum(trial["ended"] for trial in trials)
    print(f"decisions_ended = {ended}")
    print(f"votes_seen = {len(votes)}")
    if arguments.crossing is not None:
        print(f"votes_away_from_quadrature = {wrong}")
    if arguments.stopped:
        wall = folder / "cosim_wall.txt"
        record(Path(arguments.csv), {
            **identity(arguments.groups, arguments.rate), "status": f"stopped: {arguments.stopped}",
            "simulated_us": f"{reached * 1e6:.4f}", "decisions_ended": ended,
            "votes_away_from_quadrature": wrong if arguments.crossing is not None else "", "ofs": end["ofs"],
            "code_quadrature": "" if arguments.crossing is None else f"{arguments.crossing:.3f}",
            "wall_s": wall.read_text().strip() if wall.exists() else ""})
    return 0


def report(arguments, folder, init, tracking, stop):
    """Codes of the closed run, the sweep around its final code, and the record."""
    decoded = history(read_codes(folder / "codes.log"))
    end = final_outputs(decoded, stop)
    rate = arguments.rate
    if end["state"] != STATE_TRACKING:
        raise BenchError(f"the run ended in state {end['state']}, not tracking")
    if end["rate"] != int(rate == "quarter"):
        raise BenchError(f"the run ended with rate {end['rate']}, not at {rate} rate")
    searched = [outputs for moment, outputs in decoded if moment <= tracking]
    picked = searched[-1]["running"]
    for moment, code in codes_after(decoded, tracking, "running"):
        print(f"code_at_{moment * 1e9:.0f}_ns = {code}")
    final = end["running"]
    print(f"code_searched = {picked}")
    print(f"code_final = {final}")
    print(f"ofs = {end['ofs']}")
    print(f"xofs = {end['xofs']}")
    print(f"err_trim = {end['err_trim']}")

    codes = ([int(code) for code in arguments.codes.split(",")] if arguments.codes
             else list(range(max(-31, final - SWEEP_SPAN), min(31, final + SWEEP_SPAN) + 1)))
    skews = run_sweep(folder, init, codes, end["ofs"], end["xofs"], rate)
    print_sweep(codes, skews)
    mean = [0.5 * (skews[0, code] + skews[1, code]) for code in codes]
    quadrature = crossing(codes, mean, final)
    error = worst_skew(skews, final)
    ended = lane_skew_at_end(folder, stop, rate)
    within = abs(final - quadrature) <= 1
    wall = folder / "cosim_wall.txt"
    print(f"code_quadrature = {quadrature:.3f}")
    print(f"error_deg = {error:.4f}")
    print(f"skew_closed_run_deg = {ended:.4f}")
    print(f"within_one_step = {int(within)}")
    record(Path(arguments.csv), {
        **identity(arguments.groups, rate), "status": "ended",
        "ofs": end["ofs"], "xofs": end["xofs"], "code_searched": picked, "code_final": final,
        "code_quadrature": f"{quadrature:.3f}", "error_deg": f"{error:.4f}",
        "skew_closed_run_deg": f"{ended:.4f}", "err_trim": end["err_trim"],
        "within_one_step": int(within), "simulated_us": f"{stop * 1e6:.3f}",
        "wall_s": wall.read_text().strip() if wall.exists() else ""})
    return 0 if within else 1


if __name__ == "__main__":
    sys.exit(main())
