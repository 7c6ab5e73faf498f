"""Deck running for the command benches: the corner's header and blocks, ngspice, its table."""

import subprocess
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

    def run(self, name, body, columns):
        """Write header, blocks and body as NAME.sp, run ngspice, read NAME.txt."""
        deck = self.folder / f"{name}.sp"
        table = self.folder / f"{name}.txt"
        log = self.folder / f"{name}.log"
        if table.exists():
            table.unlink()
        deck.write_text(f"* dawnquad {name} at {self.name}\n{self.header}\n{self.netlist}\n"
                        f".include {TOP}\n.include {LANE_LOAD}\n{OPTIONS}\n{body}\n.end\n")
        with open(log, "w") as handle:
            status = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder,
                                    stdout=handle, stderr=subprocess.STDOUT).returncode
        text = log.read_text(errors="replace")
        for marker in ("Error", "error:", "Timestep too small", "aborted"):
            if marker in text:
                raise BenchError(f"{name}: ngspice says '{marker}', see {log}")
        if status != 0 or not table.exists():
            raise BenchError(f"{name}: ngspice exited {status} without {table.name}, see {log}")
        return wf.read_table(table, columns)


def levels(vdd, band, hold=0, trim=0, ofs=16):
    """Sources for the codes that the controller will drive."""
    bits = {f"band{k}": (band >> k) & 1 for k in range(4)}
    bits.update({f"trim{k}": (trim >> k) & 1 for k in range(6)})
    bits.update({f"ofs{k}": (ofs >> k) & 1 for k in range(5)})
    bits.update(hold=hold, chop=0, short=0, qed_en=1, pd=0)
    return "\n".join(f"v{name} {name} 0 {vdd * value:g}" for name, value in bits.items())


def supplies(vdd):
    return (f"vvdd vdd 0 {vdd:g}\nvvss vss 0 0\n"
            f"iiref vdd iref {IREF:g}\n")


def kick(tank, vdd):
    """A 40 mV difference across the tank at the operating point starts the oscillator."""
    return f".ic v({tank}tank_p)={vdd + 0.02:g} v({tank}tank_n)={vdd - 0.02:g}\n"
