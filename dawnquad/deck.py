"""Deck running for the command benches: the corner's header and blocks, ngspice, its table."""

import copy
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from dawnquad import waveform as wf

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "spice" / "dawnquad.sp"
LANE_LOAD = ROOT / "benches" / "lane_load.sp"

STEP = 2.5e-12
REFERENCE_EDGE = 80e-12
REFERENCE_IMPEDANCE = 50.0
SOURCE_EDGE = 1e-9
IREF = 50e-6


# Fifteen digits in wrdata tables. With 8, time points far below a
# femtosecond apart after an edge late in a long run print the same, and the
# time no longer rises.
CONTROL = ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nset numdgt=15\n"

# The 1 GOhm shunt that the operating point needs comes in $SIGNOFF_HEADER,
# from [spice] options in the configuration.
OPTIONS = ".option method=trap"


class BenchError(RuntimeError):
    """A simulation that failed or gave nothing to measure."""


class Corner:
    def __init__(self, environ):
        try:
            self.header = Path(environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(environ["SIGNOFF_NETLIST"]).read_text()
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.vdd = float(environ["SIGNOFF_VDD"])
            self.fref = float(environ["SIGNOFF_FREF_MHZ"]) * 1e6
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set") from None
        self.name = environ.get("SIGNOFF_CORNER", "corner")
        self.spent = {}

    def within(self, name):
        """The same corner working in a folder of its own inside this one's."""
        inner = copy.copy(self)
        inner.folder = self.folder / name
        inner.folder.mkdir(exist_ok=True)
        inner.spent = {}
        return inner

    def run(self, name, body, columns):
        """Write header, blocks and body as NAME.sp, run ngspice, read NAME.txt."""
        deck = self.folder / f"{name}.sp"
        table = self.folder / f"{name}.txt"
        log = self.folder / f"{name}.log"
        for output in [table.name] + written(body):
            if (self.folder / output).exists():
                (self.folder / output).unlink()
        deck.write_text(f"* dawnquad {name} at {self.name}\n{self.header}\n{self.netlist}\n"
                        f".include {TOP}\n.include {LANE_LOAD}\n{OPTIONS}\n{body}\n.end\n")
        with open(log, "w") as handle:
            started = time.monotonic()
            process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=self.folder,
                                       stdout=handle, stderr=subprocess.STDOUT)
            _, waited, usage = os.wait4(process.pid, 0)
            process.returncode = status = os.waitstatus_to_exitcode(waited)
            wall = time.monotonic() - started
            cpu = usage.ru_utime + usage.ru_stime
        self.spent[name] = (cpu, wall)
        with open(log, "a") as handle:
            handle.write(f"\nngspice took {cpu:.1f} CPU-s in {wall:.1f} s\n")
        text = log.read_text(errors="replace")
        for marker in ("Error", "error:", "Timestep too small", "aborted"):
            if marker in text:
                raise BenchError(f"{name}: ngspice says '{marker}', see {log}")
        if status != 0 or not table.exists():
            raise BenchError(f"{name}: ngspice exited {status} without {table.name}, see {log}")
        return wf.read_table(table, columns)


def written(body):
    """The files that a deck's wrdata lines write, in order."""
    return list(dict.fromkeys(re.findall(r"(?m)^\s*wrdata\s+(\S+)", body)))


def levels(vdd, band, hold=0, trim=0, ofs=16, rate=0, qtrim=0):
    """Sources for the codes that the controller will drive, at half rate unless rate is 1."""
    bits = {f"band{k}": (band >> k) & 1 for k in range(4)}
    bits.update({f"trim{k}": (trim >> k) & 1 for k in range(6)})
    bits.update({f"qtrim{k}": (qtrim >> k) & 1 for k in range(6)})
    bits.update({f"ofs{k}": (ofs >> k) & 1 for k in range(5)})
    bits.update({f"xofs{k}": (16 >> k) & 1 for k in range(5)})
    bits.update(hold=hold, chop=0, swap=0, short=0, qed_en=1, pd=0, rate=rate)
    return "\n".join(f"v{name} {name} 0 {vdd * value:g}" for name, value in bits.items())


def supplies(vdd):
    return (f"vvdd vdd 0 {vdd:g}\nvvss vss 0 0\n"
            f"iiref vdd iref {IREF:g}\n")


def kick(tank, vdd):
    """A 40 mV difference across the tank starts the oscillator, and qdiv's master latch set apart starts the divider.

    The extracted qdiv is balanced enough to sit in its symmetric state for
    the whole start run without it.
    """
    return (f".ic v({tank}tank_p)={vdd + 0.02:g} v({tank}tank_n)={vdd - 0.02:g}\n"
            f".ic v({tank}xqdiv.latch_i_p)={vdd - 0.2:g} v({tank}xqdiv.latch_i_n)={vdd - 0.4:g}\n")


def run(bench):
    """Run bench on the corner that signoff sets, and exit non-zero if a simulation fails."""
    try:
        bench(Corner(os.environ))
    except (BenchError, wf.MeasurementError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


# oscillator with its divider load and bias
OSCILLATOR = """
xbias iref ib_cp ib_vco ib_qdiv ib_div2 ib_qed ib_obuf_i ib_obuf_q vsearch vb_var1 vb_var2 vb_var3 vb_pre_i vb_pre_q vb_dummy pd rate vdd vss bias
xvco vctrl tank_p tank_n band3 band2 band1 band0 vb_var1 vb_var2 vb_var3 ib_vco vdd vss vco
xcoil tank_p tank_n vdd vss coil
xqdiv tank_p tank_n div_i_p div_i_n div_q_p div_q_n trim5 trim4 trim3 trim2 trim1 trim0 ib_qdiv vb_pre_i vb_pre_q vdd vss qdiv
cw_tank_p tank_p vss 4.5f
cw_tank_n tank_n vss 4.5f
cw_div_i_p div_i_p vss 20f
cw_div_i_n div_i_n vss 20f
cw_div_q_p div_q_p vss 20f
cw_div_q_n div_q_n vss 20f
"""
