import numpy as np
import pytest

from dawnquad import bench
from dawnquad.deck import BenchError


def bands(step=0.035):
    """Frequencies of binary-weighted bands: 1/f^2 grows by the same step a code."""
    return 1 / np.sqrt((1 + step * np.arange(bench.BANDS)) / 8.4e9 ** 2)


class Sweeps:
    """Stands in for the oscillator sweep, counting the points that it is asked for."""

    def __init__(self, frequencies):
        self.frequencies = frequencies
        self.points = 0

    def __call__(self, corner, points):
        self.points += len(points)
        return np.array([self.frequencies[band] for band, _ in points]), 1e-10


@pytest.mark.parametrize("bow", [0.0, 0.3])
def test_band_search_finds_the_nearest_band(monkeypatch, bow):
    frequencies = bands() * (1 - bow * 0.01 * np.sin(np.arange(bench.BANDS)))
    for target in np.linspace(frequencies[-1] * 0.98, frequencies[0] * 1.02, 97):
        sweeps = Sweeps(frequencies)
        monkeypatch.setattr(bench, "oscillator_sweep", sweeps)
        band, delay = bench.nearest_band(None, target, 0.6)
        assert band == int(np.argmin(np.abs(frequencies - target)))
        assert delay == 1e-10
        assert sweeps.points < bench.BANDS


def test_band_search_refuses_bands_out_of_order(monkeypatch):
    frequencies = bands()
    frequencies[[6, 7]] = frequencies[[7, 6]]
    monkeypatch.setattr(bench, "oscillator_sweep", Sweeps(frequencies))
    with pytest.raises(BenchError):
        bench.nearest_band(None, frequencies[6], 0.6)


# lock_short's predicted start

FREF = 245e6
TARGET = 32 * FREF


class Corner:
    """Stands in for a corner whose start run shows a tank at early and one feedback edge at first."""

    vdd = 1.2
    fref = FREF

    def __init__(self, early, first):
        self.early, self.first, self.decks = early, first, []

    def run(self, name, body, columns):
        self.decks.append(name)
        return start_table(self.early, self.first, 1.6 / FREF)


def start_table(early, first, stop):
    time = np.arange(0, stop, 2.5e-12)
    fb = 1.2 * np.clip((time - first) / 20e-12 + 0.5, 0, 1)
    return {"time": time, "tank": np.sin(2 * np.pi * early * time), "v(fb)": fb}


def fitted(monkeypatch, gain=250e6, delay=60e-12):
    volts = [0.45, 0.6, 0.75]
    around = [TARGET + gain * (v - 0.62) for v in volts]
    monkeypatch.setattr(bench, "band_fit", lambda corner, target: (7, volts, around, gain, delay))


@pytest.mark.parametrize("error", [5e-4, -5e-4])
def test_predicted_start_corrects_vctrl_and_moves_the_first_edge(monkeypatch, error):
    fitted(monkeypatch)
    first = 3.2e-9
    corner = Corner(TARGET * (1 + error), first)
    band, vctrl, gain, edges = bench.predicted_start(corner, 50e-12)
    assert corner.decks == ["start0"]
    assert band == 7
    # a fast start lowers vctrl and makes the slower loop's first edge later
    assert vctrl == pytest.approx(0.62 - TARGET * error / 250e6, abs=2e-5)
    moved = first * (1 + error)
    assert edges[0] == pytest.approx(moved - 60e-12, abs=0.1e-12)
    assert edges[1] == pytest.approx(moved + 1 / FREF - 50e-12 - 60e-12, abs=0.1e-12)


def test_predicted_start_needs_time_before_the_first_edge(monkeypatch):
    fitted(monkeypatch)
    with pytest.raises(bench.StartMissed):
        bench.predicted_start(Corner(TARGET, 1.8e-9), 50e-12)


def test_predicted_start_needs_a_feedback_edge(monkeypatch):
    fitted(monkeypatch)
    with pytest.raises(BenchError):
        bench.predicted_start(Corner(TARGET, 1e-6), 50e-12)


def placed(offsets, early=TARGET):
    table = start_table(early, 1e-6, 5e-9)
    return dict(offsets=np.array(offsets), edges=[4e-9, 4e-9 + 1 / FREF], table=table)


def test_start_check_passes_a_start_in_lock():
    assert bench.start_check(placed([2e-12, 52e-12, 40e-12]), 50e-12, TARGET) is None


@pytest.mark.parametrize("offsets", [[12e-12, 50e-12], [-12e-12, 50e-12], [0.0, 38e-12], [0.0, 62e-12], [0.0]])
def test_start_check_refuses_misplaced_edges(offsets):
    assert bench.start_check(placed(offsets), 50e-12, TARGET) is not None


@pytest.mark.parametrize("error", [3e-4, -3e-4])
def test_start_check_refuses_an_oscillator_off_target(error):
    assert "GHz" in bench.start_check(placed([0.0, 50e-12], TARGET * (1 + error)), 50e-12, TARGET)


def start_runs(monkeypatch, calls):
    """Stands in for the start runs of the fallback and the terminal probe."""
    monkeypatch.setattr(bench, "preset", lambda corner, target: (3, 0.6, 2.5e8, 60e-12, 0.0))
    monkeypatch.setattr(bench, "start_run", lambda corner, band, vctrl, target, gain: (vctrl, None))
    monkeypatch.setattr(bench, "place_reference", lambda *arguments: calls.append("start runs")
                        or ([1e-9, 5e-9, 9e-9, 13e-9], TARGET))
    monkeypatch.setattr(bench, "terminal_probe", lambda corner, devices, edges: {"saved": (), "measures": str(edges)})
    monkeypatch.setattr(bench, "placed_run", lambda *arguments, **options: calls.append(options["measures"])
                        or {"placed": len(arguments[3])})


@pytest.mark.parametrize("missed", [None, "off"])
def test_short_loop_falls_back_to_start_runs_only_on_a_miss(monkeypatch, missed):
    calls = []
    start_runs(monkeypatch, calls)
    monkeypatch.setattr(bench, "predicted_start", lambda corner, late: (3, 0.6, 2.5e8, [1e-9, 5e-9]))
    monkeypatch.setattr(bench, "start_check", lambda result, late, target: missed)
    result = bench.short_loop(Corner(TARGET, 3e-9), 50e-12, 40e-9, [])
    predicted, placed = str([1e-9, 5e-9]), str([1e-9, 5e-9, 9e-9, 13e-9])
    assert calls == ([predicted] if missed is None else [predicted, "start runs", placed])
    assert result["placed"] == (2 if missed is None else 4)


def test_short_loop_falls_back_when_the_first_edge_comes_too_early(monkeypatch):
    fitted(monkeypatch)
    calls = []
    start_runs(monkeypatch, calls)
    assert bench.short_loop(Corner(TARGET, 1.8e-9), 50e-12, 40e-9, [])["placed"] == 4
    assert calls == ["start runs", str([1e-9, 5e-9, 9e-9, 13e-9])]


class Named:
    """Stands in for a corner with a name and a reference frequency."""

    vdd = 1.2

    def __init__(self, name, fref):
        self.name, self.fref = name, fref


@pytest.mark.parametrize("name, fref, wanted", [("typ", 250e6, True), ("typ", 240e6, False),
                                                 ("slow", 250e6, False), ("slow_fast_passives", 250e6, False)])
def test_quarter_power_is_asked_only_at_its_row(name, fref, wanted):
    assert bench.asked(Named(name, fref), bench.QUARTER_POWER) is wanted


def loop_result(moved=0.0, current=30e-3):
    reference = 4e-9 + np.arange(14) / 250e6
    time = np.arange(0, reference[-1], 10e-12)
    return dict(band=5, vctrl=0.6, edges=[4e-9, 8e-9], placed=2, reference=reference,
                offsets=np.full(13, 50e-12 + moved), table={"time": time, "supply": np.full(len(time), current)})


def test_quarter_power_repeats_the_start_at_quarter_rate(monkeypatch):
    runs = []

    def quarter_run(corner, band, vctrl, edges, run_time, rate=0, name="loop"):
        runs.append((band, vctrl, list(edges), rate, name))
        return loop_result(moved=2e-12, current=32e-3)

    monkeypatch.setattr(bench, "placed_run", quarter_run)
    power = bench.quarter_power(Named("typ", 250e6), loop_result(), 42e-9)
    assert runs == [(5, 0.6, [4e-9, 8e-9], 1, "quarter")]
    assert power == pytest.approx(32e-3 * 1.2)


def test_quarter_power_refuses_a_run_out_of_step(monkeypatch):
    monkeypatch.setattr(bench, "placed_run", lambda *arguments, **options: loop_result(moved=15e-12))
    with pytest.raises(BenchError):
        bench.quarter_power(Named("typ", 250e6), loop_result(), 42e-9)


# loop bench: the step and lock runs

def test_whole_cycles_drops_the_edges_of_the_last_half_period():
    period = 1 / FREF
    reference = 1e-9 + period * np.arange(12)
    result = dict(table={"time": np.arange(0, reference[-1] + 0.3 * period, 2.5e-12)}, reference=reference,
                  offsets=np.arange(12) * 1e-12)
    bench.whole_cycles(result, FREF)
    assert len(result["reference"]) == len(result["offsets"]) == 11
    assert result["offsets"][-1] == 10e-12


def test_the_step_run_lasts_as_long_as_the_model_comparison():
    from dawnquad import behavioural
    assert behavioural.COMPARE_TIME == bench.STEP_TIME
    assert int(bench.STEP_TIME * FREF - 0.5) + 1 > behavioural.COMPARED_CYCLES


def lock_result(edges, cycles, offset, tail=0.6, period=1 / FREF):
    """A placed run holding its start edges, then cycles reference edges at offset, then tail periods."""
    reference = np.concatenate([edges, edges[-1] + period * np.arange(1, cycles + 1)])
    time = np.arange(0, reference[-1] + tail * period, 5e-12)
    offsets = np.full(len(reference), offset)
    offsets[0] = 0.0
    tank = np.arange(0, time[-1], period / 32)
    return dict(band=6, vctrl=0.62, edges=list(edges), placed=len(edges), reference=reference, fb=reference + offset,
                tank=tank, offsets=offsets, table={"time": time})


def patch_lock_start(monkeypatch, running, calls, offset=-8e-12):
    """Stands in for the preset, start runs and static offset, with the start runs' regular frequency running."""
    from dawnquad import spur
    monkeypatch.setattr(bench, "preset", lambda corner, target: (6, 0.60, 2.5e8, 60e-12, 1e6))
    monkeypatch.setattr(bench, "start_run", lambda corner, band, vctrl, target, gain: (vctrl + 0.02, "first"))
    monkeypatch.setattr(spur, "static_offset", lambda corner, band, vctrl: calls.append(("offset", band, vctrl))
                        or (offset, 0.0, 0.0))

    def place(corner, band, vctrl, late, buffer_delay, first=None):
        calls.append(("place", round(vctrl, 6), late))
        return [3e-9, 7e-9, 11e-9 - late], running

    def placed(corner, band, vctrl, edges, run_time, **options):
        calls.append(("placed", run_time))
        return lock_result(np.array(edges), round(run_time * FREF) - 1, offset, tail=1.0)

    monkeypatch.setattr(bench, "place_reference", place)
    monkeypatch.setattr(bench, "placed_run", placed)


def test_the_lock_run_starts_at_the_static_offset(monkeypatch):
    calls = []
    patch_lock_start(monkeypatch, TARGET, calls)
    result = bench.lock_run(Corner(TARGET, 3e-9))
    run_time = (bench.SETTLING_CYCLES + bench.LOCK_WINDOW + 1) / FREF
    assert calls == [("offset", 6, 0.62), ("place", 0.62, -8e-12), ("placed", run_time)]
    assert result["offset"] == -8e-12
    assert len(result["offsets"]) == result["placed"] + bench.SETTLING_CYCLES + bench.LOCK_WINDOW


def test_the_lock_run_keeps_its_offset_when_the_start_runs_correct_vctrl(monkeypatch):
    calls = []
    patch_lock_start(monkeypatch, TARGET * (1 + 5e-4), calls)
    result = bench.lock_run(Corner(TARGET, 3e-9))
    assert [call[0] for call in calls] == ["offset", "place", "place", "placed"]
    assert calls[2] == ("place", round(0.62 - TARGET * 5e-4 / 2.5e8, 6), -8e-12)
    assert result["offset"] == -8e-12


def test_the_step_run_keeps_its_late_edge(monkeypatch):
    calls = []
    patch_lock_start(monkeypatch, TARGET, calls)
    result = bench.step_run(Corner(TARGET, 3e-9), bench.LOOP_LATE)
    assert calls == [("place", 0.62, bench.LOOP_LATE), ("placed", bench.STEP_TIME)]
    assert result["late"] == bench.LOOP_LATE


class Split:
    """Stands in for a corner whose inner folders are named, with the long runs' times."""

    vdd = 1.2
    fref = FREF

    def __init__(self, name="loop"):
        self.name, self.spent = name, {"loop": (100.0, 110.0)}

    def within(self, name):
        return Split(name)


def test_the_loop_bench_runs_its_two_halves_side_by_side(monkeypatch, capsys):
    import threading
    both = threading.Barrier(2, timeout=5)

    def step_run(corner, late):
        both.wait()
        assert corner.name == "step" and late == bench.LOOP_LATE
        return dict(lock_result(np.array([3e-9, 7e-9, 11e-9]), 61, 40e-12), band=6, vctrl=0.61)

    def lock_run(corner):
        both.wait()
        assert corner.name == "lock"
        result = lock_result(np.array([3e-9, 3e-9 + 1 / FREF]), bench.SETTLING_CYCLES + bench.LOCK_WINDOW, -8e-12)
        result["offsets"][-5] = -9e-12
        return bench.whole_cycles(dict(result, offset=-8e-12), FREF)

    compared = []
    monkeypatch.setattr(bench, "step_run", step_run)
    monkeypatch.setattr(bench, "lock_run", lock_run)
    bench.loop(Split(), bench.LOOP_LATE, lambda corner, result: compared.append((corner.name, result["placed"])))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert compared == [("step", 3)]
    assert printed["initial_error_ps"] == "40.00"
    assert printed["settling_cycles"] == str(bench.SETTLING_CYCLES)
    assert printed["lock_error_ps"] == f"{(1 - 1 / 41) * 1:.3f}"
    assert printed["ratio"] == "32.00000"
    assert printed["static_offset_ps"] == "-8.00"


def test_the_loop_bench_refuses_a_short_settling(monkeypatch):
    monkeypatch.setattr(bench, "step_run", lambda corner, late: lock_result(np.array([3e-9]), 61, 40e-12))
    monkeypatch.setattr(bench, "lock_run", lambda corner: dict(
        lock_result(np.array([3e-9, 3e-9 + 1 / FREF]), bench.LOCK_WINDOW + 5, -8e-12), offset=-8e-12))
    with pytest.raises(BenchError):
        bench.loop(Split(), bench.LOOP_LATE)
