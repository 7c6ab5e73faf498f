"""MOS terminal voltages against the kit's safe-operating limits, and the soa bench."""

import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dawnquad import waveform as wf
from dawnquad.deck import CONTROL, LANE_LOAD, OSCILLATOR, STEP, TOP, BenchError, Corner, kick, levels, supplies

# terminal pairs, each with the model card's parameter that bounds it
PAIRS = {
    "gate-source": ("g", "s", "vgs_max"),
    "gate-drain": ("g", "d", "vgd_max"),
    "gate-bulk": ("g", "b", "vgb_max"),
    "drain-source": ("d", "s", "vds_max"),
    "drain-bulk": ("d", "b", "vdb_max"),
    "source-bulk": ("s", "b", "vsb_max"),
}
TERMINALS = ("d", "g", "s", "b")
GROUNDS = ("0", "gnd")

BANDS = (0, 15)
CONTROL_MARGIN = 0.3
STOP = 16e-9
# The amplitude is compared over windows of whole tank cycles. It counts as
# settled once two window-to-window changes in a row stay under the fraction.
WINDOW_CYCLES = 16
SETTLE_FRACTION = 0.005
SETTLED_WINDOWS = 3
MINIMUM_COUNTED_CYCLES = 32
TIME_SLACK = 1e-15

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}


# SPICE text

def logical_lines(text, keep_case=False):
    """Lines of SPICE text with continuations joined and comments and control blocks dropped.

    The lines are in lower case, as ngspice reads them, unless keep_case
    is set for file names.
    """
    lines = []
    control = False
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].strip()
        if not keep_case:
            line = line.lower()
        if not line or line.startswith("*"):
            continue
        if line.lower().startswith(".control"):
            control = True
        if control:
            control = not line.lower().startswith(".endc")
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"a continuation line opens the text: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def spice_number(text):
    """Value of a SPICE number such as 0.35u, 1e-50 or 2meg."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not found:
        raise ValueError(f"not a number: {text!r}")
    return float(found.group(1)) * SUFFIXES.get(found.group(2), 1.0)


def split_instance(line):
    """Nets, cell and parameters of an instance line."""
    tokens = line.split()
    positional = [token for token in tokens[1:] if "=" not in token]
    if len(positional) < 2:
        raise BenchError(f"an instance without nets or cell: {line}")
    parameters = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
    return positional[:-1], positional[-1], parameters


@dataclass
class Subcircuit:
    ports: list
    defaults: dict
    lines: list


def subcircuits(lines):
    """Subcircuits defined in logical lines, and the lines outside them."""
    found = {}
    outside = []
    current = None
    for line in lines:
        if line.startswith(".subckt"):
            if current is not None:
                raise BenchError(f"a subcircuit inside {current}: {line}")
            tokens = line.split()[1:]
            if not tokens:
                raise BenchError("a .subckt line without a name")
            current = tokens[0]
            header = [token for token in tokens[1:] if token != "params:"]
            found[current] = Subcircuit([token for token in header if "=" not in token],
                                        dict(token.split("=", 1) for token in header if "=" in token), [])
        elif line.startswith(".ends"):
            if current is None:
                raise BenchError(f"an .ends without a subcircuit: {line}")
            current = None
        elif current is not None:
            found[current].lines.append(line)
        else:
            outside.append(line)
    if current is not None:
        raise BenchError(f"subcircuit {current} has no .ends")
    return found, outside


# model card and device cells

def read_limits(text):
    """The six terminal limits of each model in a model card, in volts.

    A model that sets none maps to an empty dict. A model that sets some
    but not all six, or a limit that is not a number, fails.
    """
    names = [name for _, _, name in PAIRS.values()]
    models = {}
    for line in logical_lines(text):
        if not line.startswith(".model"):
            continue
        tokens = line.split()
        if len(tokens) < 3:
            raise BenchError(f"a .model line without a name and type: {line}")
        model = tokens[1]
        models[model] = {}
        for name, value in re.findall(r"\b(v[gdsb][sdb]_max)=(\S+)", " ".join(tokens[2:])):
            if name not in names:
                continue
            try:
                models[model][name] = spice_number(value.strip("'\""))
            except ValueError:
                raise BenchError(f"model {model}: {name} = {value} is not a number") from None
    for model, limits in models.items():
        if limits and set(limits) != set(names):
            missing = sorted(set(names) - set(limits))
            raise BenchError(f"model {model} sets only some limits, not {', '.join(missing)}")
        if any(value <= 0 or not math.isfinite(value) for value in limits.values()):
            raise BenchError(f"model {model} has a limit that is not a positive voltage: {limits}")
    return models


@dataclass
class KitCell:
    """A kit subcircuit with MOS terminals d, g, s and b, and the models that its branches use."""
    ports: list
    defaults: dict
    branches: list


@dataclass
class Kit:
    cells: dict
    limits: dict
    others: dict


def kit_cells(text):
    """MOS cells of a kit library, each with its (model, conditions) branches, and the words of its other cells.

    A branch's conditions are the .if expressions around it, each with the
    truth that it needs.
    """
    found, _ = subcircuits(logical_lines(text))
    cells, others = {}, {}
    for name, cell in found.items():
        if sorted(cell.ports) != sorted(TERMINALS):
            others[name] = {token for line in cell.lines for token in line.split()}
            continue
        branches = []
        stack = []
        for line in cell.lines:
            tokens = line.split()
            if tokens[0] == ".if":
                stack.append([(line[3:].strip(), True)])
            elif tokens[0] in (".elseif", ".elif"):
                stack[-1] = [(expression, False) for expression, _ in stack[-1]] + [(line.split(None, 1)[1], True)]
            elif tokens[0] == ".else":
                stack[-1] = [(expression, False) for expression, _ in stack[-1]]
            elif tokens[0] == ".endif":
                stack.pop()
            elif tokens[0].startswith("n"):
                positional = [token for token in tokens[1:] if "=" not in token]
                if len(positional) != len(TERMINALS) + 1:
                    raise BenchError(f"kit cell {name}: a device line that is not four terminals and a model: {line}")
                branches.append((positional[-1], [condition for level in stack for condition in level]))
        if branches:
            cells[name] = KitCell(cell.ports, cell.defaults, branches)
        else:
            others[name] = set()
    return cells, others


def evaluate(expression, values):
    """A kit's .if expression with parameter values, or None where it uses anything else."""
    words = {"and", "or", "not", "floor", "abs", "min", "max"}
    python = expression.replace("&&", " and ").replace("||", " or ")
    python = re.sub(r"!(?!=)", " not ", python)
    names = set(re.findall(r"\b[a-z_]\w*\b", python)) - words
    if not names <= set(values):
        return None
    # Parameter names such as "as" are Python keywords, so each gets a prefix.
    python = re.sub(r"\b[a-z_]\w*\b", lambda word: word.group(0) if word.group(0) in words else "p_" + word.group(0),
                    python)
    namespace = {"p_" + name: value for name, value in values.items()}
    namespace.update(floor=math.floor, abs=abs, min=min, max=max)
    try:
        return bool(eval(python, {"__builtins__": {}}, namespace))
    except (SyntaxError, TypeError, ValueError, ZeroDivisionError, NameError):
        return None


def device_limits(kit, cell, parameters, device):
    """Terminal limits of a kit MOS instance, from the model that its parameters select.

    Where the conditions cannot be decided, every model that may be used
    counts, and each pair takes the tightest limit.
    """
    known = {}
    for name, value in {**kit.cells[cell].defaults, **parameters}.items():
        try:
            known[name] = spice_number(value.strip("'\""))
        except ValueError:
            pass
    models = []
    for model, conditions in kit.cells[cell].branches:
        results = [evaluate(expression, known) for expression, _ in conditions]
        if all(result is None or result == wanted for result, (_, wanted) in zip(results, conditions)):
            models.append(model)
    if not models:
        raise BenchError(f"{device}: no model of {cell} fits its parameters")
    limits = {}
    for model in dict.fromkeys(models):
        card = kit.limits.get(model)
        if not card:
            raise BenchError(f"{device}: model {model} of {cell} has no terminal limits in the kit's model card")
        for pair, (_, _, name) in PAIRS.items():
            limits[pair] = min(limits.get(pair, math.inf), card[name])
    return tuple(dict.fromkeys(models)), limits


def kit_from_texts(libraries, cards):
    """A kit from the texts of its device libraries and model cards."""
    cells, others = {}, {}
    for text in libraries:
        found, words = kit_cells(text)
        cells.update(found)
        others.update(words)
    limits = {}
    for text in cards:
        limits.update(read_limits(text))
    return Kit(cells, limits, others)


def kit_from_header(header):
    """The kit behind a corner's header: every file that its .lib and .include lines reach.

    Model cards are the files that the MOS cells include.
    """
    libraries, cards = [], []
    seen = set()
    pending = []
    for line in logical_lines(header, keep_case=True):
        tokens = line.split()
        tokens[0] = tokens[0].lower()
        if tokens[0] == ".lib" and len(tokens) == 3:
            pending.append((Path(tokens[1].strip("'\"")), tokens[2]))
        elif tokens[0] == ".include" and len(tokens) == 2:
            pending.append((Path(tokens[1].strip("'\"")), None))
    if not any(section for _, section in pending):
        raise BenchError("the header names no kit library")
    while pending:
        path, section = pending.pop()
        if (path, section) in seen:
            continue
        seen.add((path, section))
        try:
            text = path.read_text(errors="replace")
        except OSError as error:
            raise BenchError(f"the kit file {path} cannot be read: {error}") from None
        if section is not None:
            found = re.search(rf"(?ims)^\s*\.lib\s+{re.escape(section)}\s*$(.*?)^\s*\.endl", text)
            if not found:
                raise BenchError(f"{path} has no section {section}")
            text = found.group(1)
        library = ".subckt" in text.lower()
        included = []
        for line in logical_lines(text, keep_case=True):
            tokens = line.split()
            tokens[0] = tokens[0].lower()
            if tokens[0] == ".lib" and len(tokens) == 3:
                pending.append((path.parent / tokens[1].strip("'\""), tokens[2]))
            elif tokens[0] == ".include" and len(tokens) == 2:
                included.append(path.parent / tokens[1].strip("'\""))
        if not library:
            pending += [(name, None) for name in included]
        else:
            libraries.append(text)
            for card in dict.fromkeys(included):
                try:
                    cards.append(card.read_text(errors="replace"))
                except OSError as error:
                    raise BenchError(f"the model card {card} cannot be read: {error}") from None
    kit = kit_from_texts(libraries, cards)
    if not kit.cells:
        raise BenchError("the kit's libraries hold no MOS cell")
    return kit


# devices

@dataclass(frozen=True)
class Device:
    name: str
    cell: str
    models: tuple
    nets: dict
    limits: dict


def node(net):
    return "0" if net in GROUNDS else net


def flatten(text, kit):
    """Every kit MOS device under the top-level instances of a deck, with its nets as ngspice names them."""
    found, outside = subcircuits(logical_lines(text))
    if any(line.startswith(".global") for line in outside):
        raise BenchError("the deck has global nets, which the count does not name")
    devices = []

    def place(line, prefix, mapping, path):
        first = line.split()[0]
        if first[0] in "mn":
            raise BenchError(f"{prefix}{first} is a device outside the kit's cells, which the count cannot place")
        if first[0] != "x":
            return
        nets, cell, parameters = split_instance(line)
        nets = [node(net) if net in GROUNDS else mapping.get(net, prefix + net) for net in nets]
        name = prefix + first
        if cell in found:
            subcircuit = found[cell]
            if cell in path:
                raise BenchError(f"subcircuit {cell} instantiates itself")
            if len(nets) != len(subcircuit.ports):
                raise BenchError(f"{name}: {len(nets)} nets on {cell}'s {len(subcircuit.ports)} ports")
            inner = dict(zip(subcircuit.ports, nets))
            for child in subcircuit.lines:
                if not child.startswith("."):
                    place(child, name + ".", inner, path + (cell,))
        elif cell in kit.cells:
            ports = kit.cells[cell].ports
            if len(nets) != len(ports):
                raise BenchError(f"{name}: {len(nets)} nets on {cell}'s {len(ports)} terminals")
            models, limits = device_limits(kit, cell, parameters, name)
            devices.append(Device(name, cell, models, dict(zip(ports, nets)), limits))
        elif cell not in kit.others:
            raise BenchError(f"{name}: cell {cell} is neither the project's nor the kit's")
        elif kit.others[cell] & set(kit.limits):
            raise BenchError(f"{name}: the kit's {cell} holds MOS devices that the count cannot place")

    for line in outside:
        if not line.startswith("."):
            place(line, "", {}, ())
    if not devices:
        raise BenchError("the deck holds no MOS device")
    return devices


def deck_devices(corner, body, kit=None):
    """The MOS devices of a deck that Corner.run would write from body."""
    text = "\n".join([corner.netlist, TOP.read_text(), LANE_LOAD.read_text(), body])
    return flatten(text, kit or kit_from_header(corner.header))


def nets_of(devices):
    """Every net that a device terminal sits on, ground left out."""
    return sorted({net for device in devices for net in device.nets.values() if net != "0"})


# counting

def pair_nets(device, pair):
    first, second, _ = PAIRS[pair]
    return device.nets[first], device.nets[second]


def table_extremes(table, devices, start, stop):
    """Largest magnitude of each device's terminal pairs between start and stop, from a waveform table."""
    if "time" not in table:
        raise BenchError("the waveforms have no time")
    time = np.asarray(table["time"], dtype=float)
    if not start < stop:
        raise BenchError(f"the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns is empty")
    if len(time) < 2 or time[0] > start + TIME_SLACK or time[-1] < stop - TIME_SLACK:
        raise BenchError(f"the waveforms cover {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns, "
                         f"not the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    inside = (time >= start - TIME_SLACK) & (time <= stop + TIME_SLACK)
    if np.count_nonzero(inside) < 2:
        raise BenchError("fewer than two time points in the window")

    def voltage(net, device):
        if net == "0":
            return 0.0
        column = f"v({net})"
        if column not in table:
            raise BenchError(f"{device.name}: the waveforms have no {column}")
        values = np.asarray(table[column], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values[inside])):
            raise BenchError(f"{column} is not a finite waveform on the time points")
        return values[inside]

    extremes = {}
    for device in devices:
        for pair in PAIRS:
            first, second = pair_nets(device, pair)
            difference = voltage(first, device) - voltage(second, device)
            extremes[device.name, pair] = float(np.max(np.abs(difference)))
    return extremes


@dataclass(frozen=True)
class Count:
    over: int
    margin: float
    worst: tuple
    listing: tuple

    def describe(self):
        device, pair, volts, limit = self.worst
        return f"{device} {pair} reaches {volts:.3f} V against its limit of {limit:.3f} V"


def count(devices, extremes):
    """Terminal pairs over their limits, the smallest margin in volts, and the worst (device, pair, volts, limit).

    listing holds every pair over its limit, worst first.
    """
    listing = []
    margin = math.inf
    worst = None
    for device in devices:
        for pair in PAIRS:
            key = (device.name, pair)
            if key not in extremes:
                raise BenchError(f"{device.name} {pair} has no measured voltage")
            volts = extremes[key]
            if not math.isfinite(volts) or volts < 0:
                raise BenchError(f"{device.name} {pair}: {volts} is not a magnitude")
            limit = device.limits[pair]
            if volts > limit:
                listing.append((device.name, pair, volts, limit))
            if limit - volts < margin:
                margin = limit - volts
                worst = (device.name, pair, volts, limit)
    if worst is None:
        raise BenchError("no terminal pair to count")
    listing.sort(key=lambda entry: entry[3] - entry[2])
    return Count(len(listing), margin, worst, tuple(listing))


def worst_by_block(devices, extremes):
    """The pair with the smallest margin under each top-level instance, as (device, pair, volts, limit)."""
    blocks = {}
    for device in devices:
        block = device.name.split(".")[0]
        blocks.setdefault(block, []).append(device)
    return {block: count(members, extremes).worst for block, members in blocks.items()}


def largest(*extremes):
    """Each pair's largest magnitude over several runs of the same devices."""
    if not extremes or any(set(found) != set(extremes[0]) for found in extremes):
        raise BenchError("the runs do not measure the same terminal pairs")
    return {key: max(found[key] for found in extremes) for key in extremes[0]}


# extremes in ngspice

def unique_pairs(devices):
    """The distinct net pairs that the devices' terminal pairs sit on, ground last in each."""
    pairs = {}
    for device in devices:
        for pair in PAIRS:
            first, second = sorted(pair_nets(device, pair), key=lambda net: (net == "0", net))
            if first != second:
                pairs.setdefault((first, second), len(pairs))
    return list(pairs)


def probe(devices, trigger, level, rises, name="soa"):
    """Save list and control lines that write each net pair's largest magnitude between two rises of trigger.

    The window runs from rise rises[0] to rise rises[1] of v(trigger)
    through level. NAME.txt gets a line with the window and then a line
    a pair, in the order of unique_pairs.
    """
    pairs = unique_pairs(devices)
    # a net name with an operator in it would read as an expression
    if odd := [net for net in nets_of(devices) if not re.fullmatch(r"[\w.#]+", net)]:
        raise BenchError(f"nets that an ngspice expression cannot name: {', '.join(odd)}")
    lines = [f"meas tran {name}_from when v({trigger})={level:g} rise={rises[0]}",
             f"meas tran {name}_to when v({trigger})={level:g} rise={rises[1]}",
             f"let {name}_inside = (time ge {name}_from) and (time le {name}_to)",
             f'echo "window $&{name}_from $&{name}_to" > {name}.txt']
    for index, (first, second) in enumerate(pairs):
        difference = f"v({first})" if second == "0" else f"v({first})-v({second})"
        lines.append(f"let {name}_pair = vecmax(abs({difference})*{name}_inside)")
        lines.append(f'echo "{index} $&{name}_pair" >> {name}.txt')
    saved = [f"v({net})" for net in nets_of(devices)]
    return saved, "\n".join(lines) + "\n"


def read_probe(path, devices):
    """The window and each device pair's largest magnitude from a probe's file."""
    pairs = unique_pairs(devices)
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise BenchError(f"the probe's file cannot be read: {error}") from None
    if not lines or len(lines[0]) != 3 or lines[0][0] != "window":
        raise BenchError(f"{path}: no window line")
    try:
        window = (float(lines[0][1]), float(lines[0][2]))
        found = {}
        for fields in lines[1:]:
            if len(fields) != 2:
                raise ValueError(f"line {' '.join(fields)}")
            found[int(fields[0])] = float(fields[1])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if sorted(found) != list(range(len(pairs))):
        raise BenchError(f"{path}: {len(found)} pair values for {len(pairs)} pairs")
    values = {pair: found[index] for index, pair in enumerate(pairs)}
    extremes = {}
    for device in devices:
        for pair in PAIRS:
            first, second = sorted(pair_nets(device, pair), key=lambda net: (net == "0", net))
            extremes[device.name, pair] = 0.0 if first == second else values[first, second]
    return window, extremes


# settling

def settled_start(time, tank, stop):
    """Start of the first window of WINDOW_CYCLES tank cycles from which the amplitude has settled.

    A window's amplitude is the mean of its cycles' peak |tank|, so growth
    inside a window shows. The amplitude has settled at window k when the
    changes from k on, over SETTLED_WINDOWS windows, each stay under
    SETTLE_FRACTION. The counted part must hold MINIMUM_COUNTED_CYCLES
    cycles before stop, or the run has not settled. Returns the start time
    and every window's amplitude.
    """
    time, tank = np.asarray(time, dtype=float), np.asarray(tank, dtype=float)
    edges = wf.crossings(time, tank, 0.0, "rise")
    edges = edges[edges <= stop]
    cycles = len(edges) - 1
    windows = cycles // WINDOW_CYCLES
    if windows < SETTLED_WINDOWS:
        raise BenchError(f"only {max(cycles, 0)} tank cycles before {stop * 1e9:.2f} ns")
    peaks = np.array([np.max(np.abs(tank[(time >= low) & (time < high)])) for low, high in zip(edges, edges[1:])])
    amplitudes = peaks[:windows * WINDOW_CYCLES].reshape(windows, WINDOW_CYCLES).mean(axis=1)
    if np.any(amplitudes <= 0):
        raise BenchError("a window of the tank has no swing")
    change = np.abs(np.diff(amplitudes)) / amplitudes[:-1]
    for first in range(windows - SETTLED_WINDOWS + 1):
        if np.all(change[first:first + SETTLED_WINDOWS - 1] < SETTLE_FRACTION):
            if cycles - first * WINDOW_CYCLES < MINIMUM_COUNTED_CYCLES:
                break
            return float(edges[first * WINDOW_CYCLES]), amplitudes
    raise BenchError(f"the tank amplitude has not settled by {stop * 1e9:.2f} ns: window amplitudes "
                     + " ".join(f"{amplitude:.3f}" for amplitude in amplitudes) + " V")


# bench

def corner_run(corner, kit, band, vctrl, name):
    """One settled transient of the oscillator with its loads; the pair extremes and the tank's peak."""
    vdd = corner.vdd
    body = (supplies(vdd) + levels(vdd, band) + f"\nvvctrl vctrl 0 {vctrl:g}\n" + OSCILLATOR + kick("", vdd))
    devices = deck_devices(corner, body, kit)
    columns = [f"v({net})" for net in nets_of(devices)]
    for tank in ("v(tank_p)", "v(tank_n)"):
        if tank not in columns:
            raise BenchError(f"no device sits on {tank}")
    body += (CONTROL + f"save {' '.join(columns)}\n" + f"tran {STEP:g} {STOP:g} 0 {STEP:g}\n"
             + f"wrdata {name}.txt {' '.join(columns)}\n.endc")
    table = corner.run(name, body, ["time"] + columns)
    tank = table["v(tank_p)"] - table["v(tank_n)"]
    start, amplitudes = settled_start(table["time"], tank, STOP)
    extremes = table_extremes(table, devices, start, table["time"][-1])
    peak = float(np.max(np.abs(tank[table["time"] >= start])))
    return devices, extremes, start, peak, amplitudes


def soa(corner):
    kit = kit_from_header(corner.header)
    vdd = corner.vdd
    runs = []
    devices = None
    for band in BANDS:
        for vctrl in (CONTROL_MARGIN, vdd - CONTROL_MARGIN):
            name = f"soa_band{band}_{'low' if vctrl == CONTROL_MARGIN else 'high'}"
            devices, extremes, start, peak, amplitudes = corner_run(corner, kit, band, vctrl, name)
            found = count(devices, extremes)
            print(f"Band {band} at vctrl {vctrl:.2f} V settled at {start * 1e9:.2f} ns with a peak differential "
                  f"amplitude of {peak:.3f} V (window means {' '.join(f'{value:.3f}' for value in amplitudes)} V). "
                  f"{found.over} terminal pairs are over their limits, and {found.describe()}.")
            runs.append(extremes)
    combined = largest(*runs)
    total = count(devices, combined)
    print(f"Over the {len(runs)} runs, {total.over} terminal pairs are over their limits:")
    for device, pair, volts, limit in total.listing:
        print(f"  {device} {pair} {volts:.3f} V, limit {limit:.3f} V")
    print("The pair nearest its limit in each block:")
    for block, (device, pair, volts, limit) in worst_by_block(devices, combined).items():
        print(f"  {block}: {device} {pair} {volts:.3f} V, limit {limit:.3f} V")
    print(f"devices_over = {total.over}")
    print(f"margin_mv = {total.margin * 1e3:.1f}")


def main():
    try:
        # the bench has no reference, so the corner's fref is a placeholder
        soa(Corner({"SIGNOFF_FREF_MHZ": "0", **os.environ}))
    except (BenchError, wf.MeasurementError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
