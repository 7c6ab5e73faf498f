"""The bias block's swing reference alone: line currents against their target, start-up and loop margin."""

import math
import os
import re
import sys

import numpy as np

from dawnquad import deck
from dawnquad import waveform as wf
from dawnquad.deck import CONTROL, IREF, BenchError

# Each line into a copy of its block's own mirror diode. qdiv, the pump and
# the oscillator stay on iref and are loaded only so that their mirror sits
# as it does in the IP.
DIODES = {
    "qdiv": "w=0.7u l=0.13u",
    "div2": "w=5u l=0.5u",
    "qed": "w=3u l=0.3u",
    "obuf_i": "w=12u l=0.5u",
    "obuf_q": "w=12u l=0.5u",
    "cp": "w=16u l=0.5u ng=4",
    "vco": "w=2u l=0.5u",
}
# Share of the reference current that each line carries by design.
SHARES = {"div2": 1.0, "qed": 1.0, "obuf_i": 7 / 6, "obuf_q": 7 / 6}
LINE_WIRE = 15e-15

# The reference pin is driven as a current source would drive it: its own
# output resistance and the pad's capacitance.
SOURCE_RESISTANCE = 1e6
SOURCE_CAPACITANCE = 1e-12

POWER_DOWN = 0.2e-6
EDGE = 1e-9
SETTLE_WINDOW = 3e-6
MAX_STEP = 1e-9
TOLERANCE = 0.01

# The loop is opened at the amplifier's sense input, a gate, so the break
# loads nothing. The inductor closes it for the operating point.
BREAK = "lbreak sense sense_open 1g\ncbreak sense_open inject 1\n"
FREQUENCIES = "dec 20 1k 10g"

BIAS = ("xbias iref ib_cp ib_vco ib_qdiv ib_div2 ib_qed ib_obuf_i ib_obuf_q "
        "vsearch vb_var1 vb_var2 vb_var3 vb_pre_i vb_pre_q vb_dummy pd rate vdd vss{extra} {cell}\n")


class Corner(deck.Corner):
    # The bias block runs without the reference clock.
    def __init__(self, environ):
        super().__init__({"SIGNOFF_FREF_MHZ": "0", **environ})


def loads():
    lines = []
    for name, size in DIODES.items():
        lines += [f"vline_{name} ib_{name} diode_{name} 0",
                  f"xdiode_{name} diode_{name} diode_{name} vss vss sg13_lv_nmos {size}",
                  f"cw_ib_{name} ib_{name} vss {LINE_WIRE:g}"]
    return "\n".join(lines) + "\n"


def supplies(vdd, power_down):
    return (f"vvdd vdd 0 {vdd:g}\nvvss vss 0 0\n"
            f"iiref vdd iref {IREF:g}\nriref vdd iref {SOURCE_RESISTANCE:g}\nciref iref vss {SOURCE_CAPACITANCE:g}\n"
            f"vpd pd 0 {power_down}\nvrate rate 0 0\n")


def subcircuit(netlist, name):
    match = re.search(rf"^\.subckt {name}\s.*?^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    return match[0]


def reference_resistor(netlist):
    """Size of xrreference, for a copy that measures its value."""
    match = re.search(r"^xrreference\s+sense\s+vss\s+vss\s+rppd\s+(.*)$", subcircuit(netlist, "bias"), re.M)
    if not match:
        raise BenchError("bias holds no xrreference from sense to vss")
    return match[1].strip()


def opened(netlist):
    """The bias block as bias_open, its amplifier's sense input driven from a port inject."""
    text = subcircuit(netlist, "bias")
    lines = text.split("\n")
    last = 0
    while last + 1 < len(lines) and lines[last + 1].startswith("+"):
        last += 1
    lines[0] = lines[0].replace(".subckt bias ", ".subckt bias_open ", 1)
    lines[last] += " inject"
    found = 0
    for k, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == "xamp_sense":
            if words[2] != "sense":
                raise BenchError(f"xamp_sense's gate is {words[2]}, not sense")
            words[2] = "sense_open"
            lines[k] = " ".join(words)
            found += 1
    if found != 1:
        raise BenchError(f"bias holds {found} xamp_sense devices, not one")
    text = "\n".join(lines)
    return text[:text.lower().rindex(".ends")] + BREAK + ".ends\n"


def settling_time(time, current, final, start, tolerance=TOLERANCE):
    """Time from start until current last leaves final by more than tolerance of it."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    after = time >= start
    if not np.any(after):
        raise wf.MeasurementError("no samples after the start")
    outside = np.abs(current - final) > tolerance * abs(final)
    if outside[-1]:
        raise wf.MeasurementError(f"still {abs(current[-1] / final - 1) * 100:.2f} % off at the end of the run")
    late = np.nonzero(outside & after)[0]
    if len(late) == 0:
        return 0.0
    k = late[-1]
    # crossing into the band between the last sample outside and the next
    band = np.sign(current[k] - final) * tolerance * abs(final)
    fraction = (current[k] - final - band) / (current[k] - current[k + 1])
    return float(time[k] + fraction * (time[k + 1] - time[k]) - start)


def phase_margin(frequency, gain, phase):
    """Crossover frequency and phase margin of a return ratio given as magnitude and phase in degrees.

    The return ratio is positive at low frequency, so the margin is 180
    degrees plus its phase where its magnitude first falls through one.
    """
    frequency, gain, phase = (np.asarray(x, dtype=float) for x in (frequency, gain, phase))
    if gain[0] <= 1:
        raise wf.MeasurementError(f"loop gain {gain[0]:.3g} at {frequency[0]:.3g} Hz, below one")
    below = np.nonzero(gain < 1)[0]
    if len(below) == 0:
        raise wf.MeasurementError("the loop gain never falls below one")
    k = below[0]
    fraction = math.log(gain[k - 1]) / (math.log(gain[k - 1]) - math.log(gain[k]))
    crossover = math.exp(math.log(frequency[k - 1]) + fraction * math.log(frequency[k] / frequency[k - 1]))
    return crossover, 180.0 + phase[k - 1] + fraction * (phase[k] - phase[k - 1])


def values(text, names):
    found = {}
    for name in names:
        match = re.search(rf"^{name} = (\S+)", text, re.M)
        if not match:
            raise BenchError(f"ngspice printed no {name}")
        try:
            found[name] = float(match[1])
        except ValueError:
            raise BenchError(f"ngspice printed {name} = {match[1]}") from None
    return found


def currents(corner):
    """Operating point with pd low, the reference resistor's value, and the start-up from power-down."""
    vdd = corner.vdd
    lines = list(SHARES)
    stop = POWER_DOWN + SETTLE_WINDOW
    pd = f"dc 0 pwl(0 {vdd:g} {POWER_DOWN:g} {vdd:g} {POWER_DOWN + EDGE:g} 0)"
    body = (supplies(vdd, pd) + BIAS.format(extra="", cell="bias") + loads()
            + f"vcopy copy 0 0\nxrcopy copy 0 0 rppd {reference_resistor(corner.netlist)}\n"
            + CONTROL
            + "op\n"
            + "".join(f"let current_{name} = i(vline_{name})\n" for name in lines)
            + "let tap = v(xbias.swing_target)\nlet level = v(xbias.sense)\n"
            + "print " + " ".join(f"current_{name}" for name in lines) + " tap level\n"
            + "alter vcopy dc = $&level\nop\nlet copy_current = -i(vcopy)\nlet copy_level = v(copy)\n"
            + "print copy_current copy_level\n"
            + f"tran {MAX_STEP:g} {stop:g} 0 {MAX_STEP:g}\n"
            + "wrdata settle.txt " + " ".join(f"i(vline_{name})" for name in lines) + "\n.endc")
    table = corner.run("settle", body, ["time"] + [f"i(vline_{name})" for name in lines])
    text = (corner.folder / "settle.log").read_text(errors="replace")
    found = values(text, [f"current_{name}" for name in lines] + ["tap", "level", "copy_current", "copy_level"])
    if found["copy_current"] <= 0:
        raise BenchError(f"the resistor copy carries {found['copy_current']:.3g} A")
    resistance = found["copy_level"] / found["copy_current"]
    return found, resistance, table


def loop(corner):
    vdd = corner.vdd
    body = (opened(corner.netlist) + "\n"
            + supplies(vdd, "0") + "vinject inject 0 dc 0 ac 1\n" + BIAS.format(extra=" inject", cell="bias_open") + loads()
            + CONTROL
            + f"ac {FREQUENCIES}\n"
            + "let ratio = -v(xbias.sense) / v(xbias.sense_open)\nlet gain = mag(ratio)\n"
            + "let phase = 180 / pi * cph(ratio)\nwrdata loop.txt gain phase\n.endc")
    table = corner.run("loop", body, ["frequency", "gain", "phase"])
    crossover, margin = phase_margin(table["frequency"], table["gain"], table["phase"])
    return table["gain"][0], crossover, margin


def line_figures(found, resistance, table):
    """Current, target, error in percent, settling time and off current of every line."""
    reference = found["tap"] / resistance
    before = table["time"] < POWER_DOWN
    figures = {}
    for name, share in SHARES.items():
        current = found[f"current_{name}"]
        target = share * reference
        trace = table[f"i(vline_{name})"]
        figures[name] = {"current": current, "target": target, "error": (current / target - 1) * 100,
                         "settle": settling_time(table["time"], trace, current, POWER_DOWN),
                         "off": float(np.max(np.abs(trace[before])))}
    return reference, figures


def swing_reference(corner):
    found, resistance, table = currents(corner)
    reference, figures = line_figures(found, resistance, table)
    for name, line in figures.items():
        print(f"current_{name}_ua = {line['current'] * 1e6:.3f}")
        print(f"target_{name}_ua = {line['target'] * 1e6:.3f}")
        print(f"error_{name}_pct = {line['error']:.3f}")
        print(f"settle_{name}_us = {line['settle'] * 1e6:.4f}")
    gain, crossover, margin = loop(corner)
    print(f"tap_v = {found['tap']:.5f}")
    print(f"sense_v = {found['level']:.5f}")
    print(f"reference_kohm = {resistance / 1e3:.4f}")
    print(f"reference_ua = {reference * 1e6:.3f}")
    print(f"off_na = {max(line['off'] for line in figures.values()) * 1e9:.3f}")
    print(f"error_pct = {max(abs(line['error']) for line in figures.values()):.3f}")
    print(f"settle_us = {max(line['settle'] for line in figures.values()) * 1e6:.4f}")
    print(f"loop_gain_db = {20 * math.log10(gain):.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.3f}")
    print(f"margin_deg = {margin:.2f}")


def main():
    try:
        swing_reference(Corner(os.environ))
    except (BenchError, wf.MeasurementError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
