"""Command benches of the controller dq_ctrl: the Verilator bench and the Icarus reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from dawnquad.deck import ROOT, BenchError

RTL = ROOT / "rtl"
TB = ROOT / "tb"
BENCH_FIGURES = ("failures", "cases")
RESET_FIGURES = ("reset_unknowns",)


def figures(text, names):
    """The integer figures NAME = N that a bench printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise BenchError(f"{match.group(1)} printed twice")
        try:
            found[match.group(1)] = int(match.group(2))
        except ValueError:
            raise BenchError(f"{match.group(1)} is not a count: {match.group(2)!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)} in the output")
    return found


def sources():
    files = sorted(RTL.glob("*.sv"))
    if not files:
        raise BenchError(f"no RTL in {RTL}")
    return [str(path) for path in files]


def run(command, folder, log_name):
    """Runs a build or simulation step, its output kept in FOLDER/LOG_NAME."""
    log = folder / log_name
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise BenchError(f"{command[0]} exited {status}, see {log}\n{tail}")
    return text


def bench(folder):
    build = folder / "verilator"
    run(["verilator", "--cc", "--exe", "--build", "-j", "2", "-O2", "-Wall", "--top-module", "dq_ctrl",
         "--Mdir", str(build), "-o", "logic_bench", "-CFLAGS", f"-O2 -std=c++17 -I{TB}",
         *sources(), str(TB / "logic_bench.cpp")], folder, "build.log")
    text = run([str(build / "logic_bench")], folder, "bench.log")
    for line in text.splitlines():
        if line.lstrip().startswith("FAIL") or line.startswith("case "):
            print(line)
    return figures(text, BENCH_FIGURES)


def reset(folder):
    run(["iverilog", "-g2012", "-o", "reset_test", "-s", "reset_test", *sources(), str(TB / "reset_test.sv")],
        folder, "reset_build.log")
    text = run(["vvp", "-n", "reset_test"], folder, "reset.log")
    for line in text.splitlines():
        if line.startswith("unknown:"):
            print(line)
    return figures(text, RESET_FIGURES)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=["bench", "reset", "all"])
    arguments = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = {}
        if arguments.mode in ("bench", "all"):
            found.update(bench(folder))
        if arguments.mode in ("reset", "all"):
            found.update(reset(folder))
    except (BenchError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
