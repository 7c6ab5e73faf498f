"""Shared block-fit runs: one ngspice run a deck in a check, its tables copied to every bench that asks again."""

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
    monkeypatch.setattr(deck, "SHARED", tmp_path / "shared")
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


def test_a_shared_deck_runs_once_and_every_bench_gets_its_tables(tmp_path, fake):
    model, noise = corner(tmp_path, "model"), corner(tmp_path, "noise")
    first = model.run("fit", BODY, ["time", "v(out)"], shared=True)
    second = noise.run("fit", BODY, ["time", "v(out)"], shared=True)
    assert len(runs(fake)) == 1
    assert list(second["v(out)"]) == list(first["v(out)"])
    assert (noise.folder / "extra.txt").read_text() == (model.folder / "extra.txt").read_text()
    log = (noise.folder / "fit.log").read_text()
    assert log.startswith(f"* shared run: the same deck ran as {model.folder / 'fit'}.sp")
    assert "done" in log
    # the bench's own deck is still written
    assert (noise.folder / "fit.sp").exists()


def test_another_body_or_name_runs_again(tmp_path, fake):
    model, noise = corner(tmp_path, "model"), corner(tmp_path, "noise")
    model.run("fit", BODY, ["time", "v(out)"], shared=True)
    noise.run("fit", BODY.replace("1n", "2n"), ["time", "v(out)"], shared=True)
    noise.run("other", BODY.replace("fit.txt", "other.txt"), ["time", "v(out)"], shared=True)
    assert len(runs(fake)) == 3


def test_a_run_that_is_not_shared_always_runs(tmp_path, fake):
    model = corner(tmp_path, "model")
    model.run("fit", BODY, ["time", "v(out)"])
    model.run("fit", BODY, ["time", "v(out)"])
    assert len(runs(fake)) == 2


def test_a_failed_shared_run_leaves_no_entry(tmp_path, fake):
    model, noise = corner(tmp_path, "model"), corner(tmp_path, "noise")
    failing = BODY.replace("tran", "* fail here\ntran")
    with pytest.raises(BenchError):
        model.run("fit", failing, ["time", "v(out)"], shared=True)
    with pytest.raises(BenchError):
        noise.run("fit", failing, ["time", "v(out)"], shared=True)
    assert len(runs(fake)) == 2


def test_a_stale_table_from_an_earlier_run_is_removed(tmp_path, fake):
    model, noise = corner(tmp_path, "model"), corner(tmp_path, "noise")
    model.run("fit", BODY, ["time", "v(out)"], shared=True)
    (noise.folder / "extra.txt").write_text("stale")
    noise.run("fit", BODY, ["time", "v(out)"], shared=True)
    assert (noise.folder / "extra.txt").read_text() != "stale"
