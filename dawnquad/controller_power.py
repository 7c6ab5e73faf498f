"""dq_ctrl's power at typical, from a gate-level netlist on the PDK's typical library switched as in tracking."""

import math
import os
import re
import sys
from pathlib import Path
from types import SimpleNamespace

from dawnquad import quad
from dawnquad.deck import ROOT, BenchError
from dawnquad.logic import TB, run, sources

LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / \
    "sg13g2_stdcell_typ_1p20V_25C.lib"
FOLDER = ROOT / "build" / "harness" / "power"
PROGRAM = FOLDER / "verilator" / "power_harness"

# Each net carries 1.24 fF of wire a pin and each clock net 1.67 fF, the
# means of the routed layout's extraction (SPEF of a flow bench run). The
# clock trees follow what CTS built there with buf_2 and buf_4 allowed:
# nearly all buf_4, leaves of 5.5 flops on average and at most 8 loads on a
# buffer above them.
WIRE_PER_PIN = 1.24e-15
CLOCK_WIRE_PER_PIN = 1.67e-15
LEAF = 5
CLUSTER = 8
LEAF_BUFFER = "sg13g2_buf_4"
TRUNK_BUFFER = "sg13g2_buf_4"
CLOCKS = ("clk", "fb")

# A detector at its null, 0.3 mV a code in each swap state, with no offset.
# It only sets how the controller switches, so it needs no fit.
PLANT_SLOPE = 0.3e-3
PLANT_XOFS = [(0, 12e-3), (16, 0.0), (31, -11.5e-3)]
PLANT_OFS = 16

FLOP = re.compile(r"(?P<cell>sg13g2_\w+)\s+(?P<name>\S+)\s*\((?P<pins>[^;]*?\.CLK\((?P<clock>[^)]+)\)[^;]*)\);")


def clock_tree(netlist, clock, cluster=CLUSTER, leaf=LEAF):
    """The netlist with a buffer tree on one clock net, leaf flops a leaf buffer and at most cluster loads on every
    buffer above: (text, buffer count)."""
    sinks = [match for match in FLOP.finditer(netlist) if match["clock"].strip() == clock]
    if not sinks:
        raise BenchError(f"no flop on clock {clock}")
    if netlist.count("endmodule") != 1:
        raise BenchError("the netlist must hold exactly one module")
    prefix = re.sub(r"\W", "_", clock)

    # leaves: each sink moves onto its cluster's net
    pieces, last = [], 0
    for index, match in enumerate(sinks):
        start, end = match.span("clock")
        pieces += [netlist[last:start], f"{prefix}_leaf_{index // leaf}"]
        last = end
    text = "".join(pieces) + netlist[last:]

    # one buffer for each net of a level, fed from the level above, up to the clock itself
    driven = [f"{prefix}_leaf_{index}" for index in range(math.ceil(len(sinks) / leaf))]
    wires, lines, level = list(driven), [], 0
    while True:
        feeds = [clock] if len(driven) == 1 else [f"{prefix}_trunk_{level}_{index}"
                                                   for index in range(math.ceil(len(driven) / cluster))]
        cell = LEAF_BUFFER if level == 0 else TRUNK_BUFFER
        for index, net in enumerate(driven):
            lines.append(f"  {cell} {prefix}_buffer_{level}_{index} (.A({feeds[index // cluster]}), .X({net}));")
        if feeds == [clock]:
            break
        wires += feeds
        driven, level = feeds, level + 1
    added = "".join(f"  wire {net};\n" for net in wires) + "\n".join(lines) + "\n"
    return text.replace("endmodule", added + "endmodule"), len(lines)


def synthesise(folder):
    """dq_ctrl on the typical library with its clock trees, and Verilog models of the library's cells."""
    raw = folder / "dq_ctrl_raw.v"
    run(["yosys", "-q", "-l", "synthesis.log", "-p",
         f"read_slang {' '.join(sources())} --top dq_ctrl; synth -top dq_ctrl -flatten; "
         f"dfflibmap -liberty {LIBRARY}; abc -liberty {LIBRARY}; opt_clean; "
         "hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; "
         f"write_verilog -noattr -noexpr {raw}"], folder, "synthesis.out")
    text = raw.read_text()
    for clock in CLOCKS:
        text, _ = clock_tree(text, clock)
    (folder / "dq_ctrl.v").write_text(text)
    cell_models(folder)


def cell_models(folder):
    run(["yosys", "-q", "-p", f"read_liberty -ignore_miss_func {LIBRARY}; write_verilog -noattr cells.v"],
        folder, "cells.out")


def compile_harness(folder, netlist):
    """The quad harness around a gate-level netlist, with every net traced."""
    # At -O0 the traced gate-level model compiles in under a minute; it runs
    # for a few seconds only.
    run(["verilator", "--cc", "--exe", "--build", "-j", "1", "--trace", "--trace-underscore", "--timescale",
         "1ps/1ps", "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "dq_ctrl", "--Mdir",
         str(folder / "verilator"), "-o", "power_harness", "-O0", "-CFLAGS", f"-O0 -std=c++17 -I{TB}",
         "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0",
         str(netlist), str(folder / "cells.v"), str(TB / "quad_harness.cpp")], folder, "build.log")
    return folder / "verilator" / "power_harness"


def build(folder=FOLDER):
    """The synthesised netlist and its harness, into FOLDER."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    synthesise(folder)
    program = compile_harness(folder, folder / "dq_ctrl.v")
    # Verilator keeps an up-to-date binary as it was, so the build stamps it
    # for the check against this file.
    program.touch()
    return program


def built(program=PROGRAM):
    """The gate-level harness that `make harness` built, newer than every source it was built from."""
    if not program.exists():
        raise BenchError(f"no gate-level harness at {program}: build it with `make harness` before the bench")
    inputs = [Path(path) for path in sources()] + [TB / "quad_harness.cpp", Path(__file__), LIBRARY]
    stale = [path for path in inputs if path.stat().st_mtime > program.stat().st_mtime]
    if stale:
        raise BenchError(f"the gate-level harness at {program} is older than {stale[0].name}: build it again with "
                         "`make harness`")
    return program


def plant(path, fref, rate):
    """The harness's plant file for the stimulus, written as the quad bench writes its fitted one."""
    measured = {"shorted": [code <= PLANT_OFS for code in range(32)],
                "averages": {swap: [sign * PLANT_SLOPE * code for code in quad.CODES]
                             for swap, sign in ((0, 1), (1, -1))},
                "xofs": PLANT_XOFS}
    quad.write_plant(SimpleNamespace(fref=fref), path, measured, (PLANT_OFS, ((0.0, 1), (0.0, -1))), rate)


def script(netlist, vcd, fref, spef=None):
    """OpenSTA's commands: the netlist with its wire estimate, or a routed one with its extraction, the clocks,
    the activity and the power report."""
    clock_nets = " ".join(f"{clock} {clock}_*" for clock in CLOCKS)
    lines = [f"read_liberty {LIBRARY}", f"read_verilog {netlist}", "link_design dq_ctrl",
             f"create_clock -name clk -period {2e9 / fref:.6f} [get_ports clk]",
             f"create_clock -name fb -period {1e9 / fref:.6f} [get_ports fb]"]
    if spef is None:
        lines += [f"set clock_nets [get_nets {{{clock_nets}}}]",
                  "foreach net [get_nets *] {",
                  "  set pins [llength [get_pins -of_objects $net]]",
                  f"  set per_pin {WIRE_PER_PIN * 1e12:.6g}",
                  f"  if {{[lsearch -exact $clock_nets $net] >= 0}} {{ set per_pin {CLOCK_WIRE_PER_PIN * 1e12:.6g} }}",
                  "  set_load [expr {$per_pin * $pins}] $net",
                  "}"]
    else:
        lines += ["set_propagated_clock [all_clocks]", f"read_spef {spef}"]
    lines += [f"read_vcd -scope TOP/dq_ctrl {vcd}", "report_power -digits 6"]
    return "\n".join(lines) + "\n"


def total_power(text):
    """The total of OpenSTA's power report in W, given exactly once."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields[:1] != ["Total"]:
            continue
        if len(fields) != 6 or not re.fullmatch(r"\d+(\.\d+)?%", fields[5]):
            raise BenchError(f"power report: unreadable total {line!r}")
        try:
            parts = [float(field) for field in fields[1:5]]
        except ValueError:
            raise BenchError(f"power report: unreadable total {line!r}") from None
        if not all(math.isfinite(part) and part >= 0 for part in parts):
            raise BenchError(f"power report: total out of range {line!r}")
        if abs(sum(parts[:3]) - parts[3]) > 0.01 * parts[3] + 1e-9:
            raise BenchError(f"power report: the parts do not add up to the total {line!r}")
        found.append(parts[3])
    if len(found) != 1:
        raise BenchError(f"power report: {len(found)} totals, not one")
    return found[0]


def measure(folder, fref, rate="half", program=None, netlist=None, spef=None):
    """dq_ctrl's power in W at typical over the tracker's runs after start-up at one rate."""
    program = built() if program is None else program
    netlist = program.parent.parent / "dq_ctrl.v" if netlist is None else netlist
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    plant_path = folder / f"power_plant_{rate}.txt"
    vcd = folder / f"power_{rate}.vcd"
    plant(plant_path, fref, rate)
    run([str(program), "trim", str(plant_path), str(vcd)], folder, f"power_harness_{rate}.log")
    tcl = folder / f"power_{rate}.tcl"
    tcl.write_text(script(netlist, vcd, fref, spef))
    text = run(["sta", "-no_splash", "-exit", str(tcl)], folder, f"power_{rate}.log")
    watts = total_power(text)
    vcd.unlink()
    return watts


def routed(flow, folder, fref):
    """The same figure from the flow's routed netlist and its extraction, outside CI."""
    results = Path(flow).resolve() / "results" / "ihp-sg13g2" / "dq_ctrl" / "base"
    netlist, spef = results / "6_final.v", results / "6_final.spef"
    for path in (netlist, spef):
        if not path.exists():
            raise BenchError(f"no {path.name} in {results}: run the flow first")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cell_models(folder)
    program = compile_harness(folder, netlist)
    return {rate: measure(folder, fref, rate, program, netlist, spef) for rate in ("half", "quarter")}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv == ["build"]:
            print(build())
        elif len(argv) == 3 and argv[0] == "routed":
            for rate, watts in routed(argv[1], argv[2], 250e6).items():
                print(f"routed_{rate}_mw = {watts * 1e3:.3f}")
        else:
            print("usage: python3 -m dawnquad.controller_power build | routed FLOW_FOLDER FOLDER", file=sys.stderr)
            return 2
    except (BenchError, OSError) as error:
        print(f"controller power failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
