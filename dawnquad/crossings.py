"""Each block's shortest bench at the crossings of supply, temperature and passives, outside CI."""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dawnquad.deck import ROOT

CONFIG = ROOT / "crossings" / "crossings.toml"
FOLDER = ROOT / "build" / "crossings"
CSV = ROOT / "runs" / "crossings.csv"

# bench, its mismatch samples (0 for one plain run) and the crossings it runs
# at (None for all), longest first so that the short ones fill the cores at
# the end. signoff sim takes no single sample, so quad runs its first few,
# and eight at the passives crossing, where the XOR's travel is smallest.
# The whole loop runs ten cycles at the two crossings with the least headroom.
BENCHES = [
    ("lock_short", 0, ("slow_cold", "slow_fast_passives")),
    ("quad", 8, ("slow_fast_passives",)),
    ("quad", 2, ("slow_cold", "fast_hot_low", "fast_slow_passives")),
    ("quarter", 2, None),
    ("vco", 0, None),
    ("soa", 0, None),
    ("divider", 0, None),
    ("qdiv_trim", 0, None),
    ("band_temperature", 0, None),
    ("duty", 8, None),
    ("quarter_duty", 8, None),
    ("quarter_trim", 0, None),
    ("dead_zone", 0, None),
    ("swing_reference", 0, None),
]


def places(config=CONFIG, benches=None):
    """(bench, samples, corner) for every run of the crossings, benches narrowing it where given."""
    return [(bench, samples, corner) for bench, samples, only in BENCHES if not benches or bench in benches
            for corner in crossings(config) if only is None or corner["name"] in only]

# Figures that no row judges and that show a block stopping, gathered from
# each run's own log. err_trim is dq_ctrl's flag for a trim search that ran
# to the end of the bank, and state_code_worst is how near the searches came.
EXTRA = {"quad": ("err_trim", "state_code_worst")}
FLAGS = {"err_trim"}

FIELDS = ["bench", "crossing", "row", "status", "value", "unit", "limit", "where", "runs", "cpu_s", "note"]

ROW = re.compile(r"row (?P<row>[\w.+-]+), (?P<status>not measured|measured|met|missed)(?: on the schematic)?: (?P<text>.*)")
RESULT = re.compile(r"(?P<value>\S+)(?: (?P<unit>[^()]*?))? \((?P<limit>[^()]*)\) at (?P<where>.+?)"
                    r"(?:; \d+ values from \S+ to \S+(?:, \d+ outside)?)?")
LAST_LINE = "Not a sign-off."
STATUS = {"met": "met", "missed": "missed", "measured": "reported", "not measured": "failed"}


class CrossingsError(RuntimeError):
    """signoff's output for one bench and crossing could not be read."""


def load(config):
    with open(config, "rb") as stream:
        return tomllib.load(stream)


def crossings(config=CONFIG):
    """The configuration's own corners, without those of the files it includes."""
    entries = load(config).get("corner", [])
    if not entries:
        raise CrossingsError(f"{config} has no [[corner]] entry")
    return entries


def rows(config=CONFIG):
    """{row: (bench, limit as signoff words it)} over the configuration and the files it includes."""
    found = {}
    text = load(config)
    for included in [text["include"]] if isinstance(text.get("include"), str) else text.get("include", []):
        found |= rows(ROOT / included)
    for row in text.get("spec", []):
        limit = ", ".join(f"at {word} {row[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in row)
        limit = (limit or "no limit") + " (stretch)" * bool(row.get("stretch"))
        found[row["name"]] = (row.get("figure", "").partition(".")[0], limit)
    return found


def command(config, bench, crossing, samples, folder):
    line = ["signoff", "sim", str(config), bench, "--corner", crossing, "-j", "1", "--out", str(folder)]
    if samples:
        line += ["--samples", str(samples)]
    return line


def parse(text):
    """The row lines of one signoff sim, as dicts; garbled or truncated output raises CrossingsError."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith(LAST_LINE):
        raise CrossingsError("signoff sim ended early: " + (lines[-1] if lines else "no output"))
    found = []
    for line in lines:
        if not line.startswith("row "):
            continue
        match = ROW.fullmatch(line)
        if not match:
            raise CrossingsError(f"unread row line: {line}")
        status = STATUS[match["status"]]
        entry = dict(row=match["row"], status=status)
        if status == "failed":
            entry.update(value="none", unit="", limit="", where="", note=match["text"])
        else:
            result = RESULT.fullmatch(match["text"])
            if not result:
                raise CrossingsError(f"unread result: {line}")
            try:
                float(result["value"])
            except ValueError:
                raise CrossingsError(f"not a number: {line}") from None
            entry.update(value=result["value"], unit=result["unit"] or "", limit=result["limit"],
                         where=result["where"], note="")
        found.append(entry)
    if not found:
        raise CrossingsError("signoff sim printed no row")
    return found


def failures(text):
    """signoff's summary lines of the runs that failed; a run's own line lists its figures as name=value."""
    found = []
    for line in map(str.strip, text.splitlines()):
        label, colon, rest = line.partition(": ")
        if colon and not line.startswith(("row ", LAST_LINE)) and not re.match(r"[\w.+-]+=", rest):
            found.append(line)
    return found


def expected_header(corner):
    """The model sections that a run at this corner must load, by name and line pattern."""
    sections = [("MOSlv", "mos", corner["process"])]
    sections += [(kind.upper(), kind, corner.get(kind, "typ")) for kind in ("res", "cap", "hbt")]
    return {f"{prefix}_{value}": rf"\.lib \S*corner{library}\.lib {prefix}_{value}(_mismatch)?"
            for library, prefix, value in sections}


def header_faults(text, corner):
    """What this deck or header loads against the corner, as a list of faults.

    A deck may set its own vdd and temperature ahead of signoff's, and the
    last one wins, so only the last of each is compared.
    """
    lines = [line.strip() for line in text.splitlines()]
    faults = [f"no {name}" for name, pattern in expected_header(corner).items()
              if not any(re.fullmatch(pattern, line) for line in lines)]
    for key, wanted in (("temp", corner["temp"]), ("vdd", corner["vdd"])):
        pattern = r"\.temp\s+(\S+)" if key == "temp" else r"\.param\s+vdd\s*=\s*(\S+)"
        found = [match[1] for line in lines if (match := re.fullmatch(pattern, line, re.I))]
        if not found:
            faults.append(f"no {key}")
        elif not _same(found[-1], wanted):
            faults.append(f"{key} {found[-1]}, not {wanted:g}")
    return faults


def _same(word, number):
    try:
        return abs(float(word) - number) < 1e-9
    except ValueError:
        return False


def check_headers(folder, corner):
    """Every run's header, or its deck where the bench is a deck, against the corner; "" when all agree."""
    runs = sorted(path for path in Path(folder).glob("spec/*/*") if path.is_dir())
    if not runs:
        return "no run folder"
    wrong = []
    for place in runs:
        source = place / "header.spice" if (place / "header.spice").exists() else place / "run.sp"
        if not source.exists():
            wrong.append(f"{place.name} has neither header.spice nor run.sp")
        elif faults := header_faults(source.read_text(errors="replace"), corner):
            wrong.append(f"{place.name}: {', '.join(faults)}")
    return "; ".join(wrong)


def run_one(config, bench, samples, corner, folder):
    """One signoff sim of one bench at one crossing, its output and CPU time kept in the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "call.json").unlink(missing_ok=True)
    out = folder / "sim"
    log = folder / "sim.log"
    with open(log, "w") as stream:
        process = subprocess.Popen(command(config, bench, corner["name"], samples, out), cwd=ROOT,
                                   stdout=stream, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record = dict(bench=bench, crossing=corner["name"], samples=samples, exit=process.returncode,
                  cpu_s=round(usage.ru_utime + usage.ru_stime, 1), header=check_headers(out, corner))
    (folder / "call.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"{bench} at {corner['name']}: exit {process.returncode}, {record['cpu_s']:.0f} CPU-s", flush=True)
    return record


def extra_figures(folder, bench):
    """One line a run and figure of EXTRA, read from each run's command.log under folder."""
    lines = []
    for log in sorted(Path(folder).glob(f"spec/{bench}/*/command.log")):
        printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log.read_text(errors="replace")))
        for name in EXTRA.get(bench, ()):
            value = printed.get(name, "none")
            try:
                raised = float(value) != 0 and name in FLAGS
                status, note = ("flagged", f"{name} raised") if raised else ("reported", "")
            except ValueError:
                status, note = "failed", f"{name} not printed in {log}"
            lines.append(dict(row=f"{bench}.{name}", status=status, value=value, unit="", limit="no limit",
                              where=log.parent.name, note=note))
    return lines


def gather_one(folder, known):
    """The CSV lines of one bench at one crossing, failures included; known is rows()."""
    call = json.loads((folder / "call.json").read_text())
    text = (folder / "sim.log").read_text(errors="replace")
    common = dict(bench=call["bench"], crossing=call["crossing"], runs=call["samples"] or 1, cpu_s=call["cpu_s"])
    try:
        entries = parse(text)
    except CrossingsError as error:
        names = [name for name, (bench, _) in known.items() if bench == call["bench"]] or ["none"]
        return [common | dict(row=name, status="error", value="none", unit="", limit=known.get(name, ("", ""))[1],
                              where="", note=f"exit {call['exit']}: {error}") for name in names]
    notes = failures(text)
    lines = []
    for entry in entries:
        line = common | entry
        if line["row"] in known:
            line["limit"] = known[line["row"]][1]
        if notes and line["status"] not in ("met", "failed"):
            line["note"] = "; ".join(filter(None, [line["note"], *notes]))
        if call["header"]:
            line["status"] = "error"
            line["note"] = "; ".join(filter(None, [line["note"], f"header: {call['header']}"]))
        lines.append(line)
    return lines + [common | line for line in extra_figures(folder / "sim", call["bench"])]


def gather(folder, csv_path, config=CONFIG, benches=None):
    """runs/crossings.csv from every bench and crossing's folder, benches narrowing it where given; one that never
    ran is an error line."""
    lines = []
    known = rows(config)
    for bench, samples, corner in places(config, benches):
        place = Path(folder) / bench / corner["name"]
        if (place / "call.json").exists():
            lines += gather_one(place, known)
        else:
            lines.append(dict(bench=bench, crossing=corner["name"], row="none", status="error", value="none",
                              unit="", limit="", where="", runs=samples or 1, cpu_s="none",
                              note="not run"))
    with open(csv_path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, FIELDS)
        writer.writeheader()
        writer.writerows(lines)
    return lines


def run(folder, csv_path, jobs, config=CONFIG, benches=None):
    work = places(config, benches)

    def one(item):
        bench, samples, corner = item
        return run_one(config, bench, samples, corner, Path(folder) / bench / corner["name"])

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        list(pool.map(one, work))
    return gather(folder, csv_path, config, benches)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stage", choices=["run", "gather"])
    parser.add_argument("--config", default=str(CONFIG))
    parser.add_argument("--folder", default=str(FOLDER))
    parser.add_argument("--csv", default=str(CSV))
    parser.add_argument("-j", "--jobs", type=int, default=2, help="signoff sim calls side by side, one core each")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    args = parser.parse_args(argv)
    if args.stage == "run":
        lines = run(args.folder, args.csv, args.jobs, Path(args.config), args.bench)
    else:
        lines = gather(args.folder, args.csv, Path(args.config), args.bench)
    for line in lines:
        print(f"{line['bench']:<17} {line['crossing']:<19} {line['row']:<22} {line['status']:<8} "
              f"{line['value']} {line['unit']} ({line['limit'] or 'no limit'})")
    return int(any(line["status"] not in ("met", "reported") for line in lines))


if __name__ == "__main__":
    sys.exit(main())
