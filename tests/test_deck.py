"""Deck running: the corner's deck written, ngspice run in the bench's own folder, its tables read."""

import os
import stat

import pytest

from dawnquad import deck
from dawnquad.deck import BenchError

# A stand-in for ngspice on PATH: it counts its runs, and writes a two-row
# table for every wrdata line of the deck, or fails where the deck asks it to.
FAKE_NGSPICE = """#!/usr/bin/env python3
import re, sys
from pathlib import Path
text = Path(sys.argv[-1]).read_text()
with open(Path(__file__).parent / "runs", "a") as runs:
    runs.write(sys.argv[-1] + "\\n")
if "fail here" in text:
    print("simulation aborted")
    sys.exit(1)
for name in re.findall(r"(?m)^\\s*wrdata\\s+(\\S+)", text):
    Path(name).write_text("time v(out)\\n0 1\\n1e-9 2\\n")
print("done")
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    ngspice = tools / "ngspice"
    ngspice.write_text(FAKE_NGSPICE)
    ngspice.chmod(ngspice.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    return tools / "runs"


def corner(tmp_path, bench):
    folder = tmp_path / bench
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* typ\n.temp 27\n")
    netlist = tmp_path / f"{bench}.spice"
    netlist.write_text(f"* The cells of bench {bench}\n.subckt cell a b\nr1 a b 1k\n.ends\n")
    return deck.Corner({"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder),
                        "SIGNOFF_VDD": "1.2", "SIGNOFF_FREF_MHZ": "240", "SIGNOFF_CORNER": "typ"})


BODY = ".control\ntran 1p 1n\nwrdata extra.txt v(out)\nwrdata fit.txt v(out)\n.endc"


def runs(counter):
    return counter.read_text().splitlines() if counter.exists() else []


def test_every_bench_runs_its_own_deck(tmp_path, fake):
    model, noise = corner(tmp_path, "model"), corner(tmp_path, "noise")
    first = model.run("fit", BODY, ["time", "v(out)"])
    second = noise.run("fit", BODY, ["time", "v(out)"])
    assert runs(fake) == [str(model.folder / "fit.sp"), str(noise.folder / "fit.sp")]
    assert list(second["v(out)"]) == list(first["v(out)"])
    assert (noise.folder / "extra.txt").exists()
    assert "done" in (noise.folder / "fit.log").read_text()


def test_the_same_deck_runs_again_in_the_same_folder(tmp_path, fake):
    model = corner(tmp_path, "model")
    model.run("fit", BODY, ["time", "v(out)"])
    model.run("fit", BODY, ["time", "v(out)"])
    assert len(runs(fake)) == 2


def test_a_failed_run_raises(tmp_path, fake):
    model = corner(tmp_path, "model")
    failing = BODY.replace("tran", "* fail here\ntran")
    with pytest.raises(BenchError):
        model.run("fit", failing, ["time", "v(out)"])
    assert len(runs(fake)) == 1


def test_a_stale_table_from_an_earlier_run_is_removed(tmp_path, fake):
    model = corner(tmp_path, "model")
    (model.folder / "extra.txt").write_text("stale")
    (model.folder / "fit.txt").write_text("stale")
    model.run("fit", BODY, ["time", "v(out)"])
    assert (model.folder / "extra.txt").read_text() != "stale"


def test_a_run_records_its_time_in_its_log(tmp_path, fake):
    model = corner(tmp_path, "model")
    model.run("fit", BODY, ["time", "v(out)"])
    cpu, wall = model.spent["fit"]
    assert 0 <= cpu and 0 < wall
    log = (model.folder / "fit.log").read_text()
    assert log.index("done") < log.index("CPU-s")


def test_an_inner_corner_runs_in_its_own_folder(tmp_path, fake):
    loop = corner(tmp_path, "loop")
    step, lock = loop.within("step"), loop.within("lock")
    step.run("fit", BODY, ["time", "v(out)"])
    lock.run("fit", BODY, ["time", "v(out)"])
    assert runs(fake) == [str(loop.folder / "step" / "fit.sp"), str(loop.folder / "lock" / "fit.sp")]
    assert list(step.spent) == ["fit"] and list(lock.spent) == ["fit"] and loop.spent == {}
    assert step.vdd == loop.vdd and lock.fref == loop.fref
