import math

import numpy as np
import pytest

from dawnquad import duty
from dawnquad import quadrature as qd
from dawnquad import waveform as wf

F = qd.OUTPUT


def clock(t, f=F, delay=0.0, duty_cycle=0.5, swing=0.76):
    """Differential CML-like clock: a sine clipped to a trapezoid, peak-to-peak swing, high for duty_cycle."""
    phase = 2 * math.pi * f * (t - delay)
    shift = math.cos(math.pi * duty_cycle)
    return 0.5 * swing * np.clip(3 * (np.sin(phase + math.pi / 2 - math.pi * duty_cycle) - shift), -1, 1)


def grid(cycles, f=F, points=200):
    return np.arange(0, cycles / f, 1 / f / points)


def window(settle=4, measured=8):
    return settle / F, (settle + measured) / F


# duty and swing of each clock, and the worst pick

def test_clock_figures_known_answer():
    t = grid(14)
    i_wave = clock(t, duty_cycle=0.49, swing=0.70)
    q_wave = clock(t, duty_cycle=0.515, swing=0.80)
    lowest, highest, smallest, duties, swings = wf.clock_figures(t, [i_wave, q_wave], F, *window())
    assert lowest == pytest.approx(0.49, abs=5e-4)
    assert highest == pytest.approx(0.515, abs=5e-4)
    assert smallest == pytest.approx(0.70, abs=1e-3)
    assert duties[0] == pytest.approx(0.49, abs=5e-4)
    assert swings[1] == pytest.approx(0.80, abs=1e-3)


@pytest.mark.parametrize("low_first", [True, False])
def test_clock_figures_in_both_orders(low_first):
    t = grid(14)
    low = clock(t, duty_cycle=0.47, swing=0.9)
    high = clock(t, delay=0.25 / F, duty_cycle=0.53, swing=0.62)
    clocks = [low, high] if low_first else [high, low]
    lowest, highest, smallest, _, _ = wf.clock_figures(t, clocks, F, *window())
    assert lowest == pytest.approx(0.47, abs=5e-4)
    assert highest == pytest.approx(0.53, abs=5e-4)
    assert smallest == pytest.approx(0.62, abs=1e-3)


@pytest.mark.parametrize("small_first", [True, False])
def test_smallest_swing_in_both_orders(small_first):
    t = grid(14)
    small = clock(t, swing=0.58)
    large = clock(t, delay=0.25 / F, swing=0.61)
    clocks = [small, large] if small_first else [large, small]
    assert wf.clock_figures(t, clocks, F, *window())[2] == pytest.approx(0.58, abs=1e-3)


def test_smallest_swing_finds_the_weakest_cycle():
    t = grid(14)
    wave = clock(t, swing=0.8)
    weak = (t >= 6 / F) & (t < 7 / F)
    wave[weak] *= 0.75
    assert wf.smallest_swing(t, wave, *window()) == pytest.approx(0.6, abs=2e-3)


def test_clock_figures_refuse_a_divider_at_the_wrong_frequency():
    t = grid(14)
    with pytest.raises(wf.MeasurementError, match="runs at"):
        wf.clock_figures(t, [clock(t), clock(t, f=F * 1.01)], F, *window())


def test_clock_figures_refuse_a_stopped_clock():
    t = grid(14)
    stopped = np.where(t < 5 / F, clock(t), 0.38)
    with pytest.raises(wf.MeasurementError):
        wf.clock_figures(t, [clock(t), stopped], F, *window())


def test_clock_figures_refuse_no_clocks():
    with pytest.raises(wf.MeasurementError):
        wf.clock_figures(grid(14), [], F, *window())


def test_clock_figures_refuse_a_truncated_waveform():
    t = grid(14)
    short = t < 5 / F
    with pytest.raises(wf.MeasurementError):
        wf.clock_figures(t[short], [clock(t)[short], clock(t)[short]], F, *window())


def test_clock_figures_refuse_nan():
    t = grid(14)
    wave = clock(t)
    wave[700] = np.nan
    with pytest.raises(wf.MeasurementError):
        wf.clock_figures(t, [clock(t), wave], F, *window())


# edge skews

def test_edge_skews_known_answer():
    t = grid(14)
    i_wave = clock(t)
    q_wave = clock(t, delay=(90 + 3) / 360 / F)
    rise, fall = wf.edge_skews(t, i_wave, q_wave, F, *window())
    assert rise == pytest.approx(3.0, abs=0.05)
    assert fall == pytest.approx(3.0, abs=0.05)


def test_edge_skews_tell_rising_from_falling():
    t = grid(14)
    i_wave = clock(t)
    q_wave = clock(t, delay=(90 + 3) / 360 / F, duty_cycle=0.52)
    rise, fall = wf.edge_skews(t, i_wave, q_wave, F, *window())
    assert rise == pytest.approx(3.0, abs=0.05)
    assert fall == pytest.approx(3.0 + 0.02 * 360, abs=0.05)


def test_edge_skews_sign_follows_q():
    t = grid(14)
    rise, _ = wf.edge_skews(t, clock(t), clock(t, delay=(90 - 4) / 360 / F), F, *window())
    assert rise == pytest.approx(-4.0, abs=0.05)


def test_edge_skews_refuse_q_cut_short():
    t = grid(14)
    q_wave = np.where(t < 10 / F, clock(t, delay=0.25 / F), -0.38)
    with pytest.raises(wf.MeasurementError):
        wf.edge_skews(t, clock(t), q_wave, F, 4 / F, 13.9 / F)


# the bench on a synthetic run

class FakeCorner:
    def __init__(self, table):
        self.table = table
        self.vdd = 1.2
        self.fref = 250e6
        self.clock_period = 8e-9
        self.bodies = []

    def run(self, name, body, columns):
        self.bodies.append(body)
        for column in columns:
            assert column in self.table
        return self.table


# The clock's high half is centred at a half of its duty cycle after its
# delay, so unequal duty cycles move the fundamentals apart by half their
# difference.
def fundamental_skew(skew, duty_i, duty_q):
    return skew + 0.5 * (duty_q - duty_i) * 360


def synthetic_run(duty_i=0.494, duty_q=0.503, swing_i=0.76, swing_q=0.79, skew=-0.25):
    t = grid(duty.SETTLE + duty.MEASURED + 1)
    return {"time": t,
            "far_i": clock(t, duty_cycle=duty_i, swing=swing_i),
            "far_q": clock(t, delay=(90 + skew) / 360 / F, duty_cycle=duty_q, swing=swing_q)}


def printed(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_duty_bench_prints_its_figures(capsys):
    corner = FakeCorner(synthetic_run())
    duty.duty(corner)
    figures = printed(capsys)
    assert figures["min_pct"] == pytest.approx(49.4, abs=0.05)
    assert figures["max_pct"] == pytest.approx(50.3, abs=0.05)
    assert figures["swing_mvppd"] == pytest.approx(760, abs=1)
    assert figures["skew_deg"] == pytest.approx(fundamental_skew(-0.25, 0.494, 0.503), abs=0.01)
    assert "xqed " in corner.bodies[0] and "xdiv2 " in corner.bodies[0] and "xdiv8_first " in corner.bodies[0]


def test_quarter_duty_bench_measures_at_the_quarter_frequency(capsys):
    quarter = qd.output("quarter")
    t = grid(duty.QUARTER_SETTLE + duty.QUARTER_MEASURED + 1, f=quarter)
    table = {"time": t, "far_i": clock(t, f=quarter, duty_cycle=0.488, swing=0.72),
             "far_q": clock(t, f=quarter, delay=90.5 / 360 / quarter, duty_cycle=0.505, swing=0.74)}
    corner = FakeCorner(table)
    duty.duty(corner, rate="quarter")
    figures = printed(capsys)
    assert figures["min_pct"] == pytest.approx(48.8, abs=0.05)
    assert figures["max_pct"] == pytest.approx(50.5, abs=0.05)
    assert figures["swing_mvppd"] == pytest.approx(720, abs=1)
    assert figures["settle_cycles"] == duty.QUARTER_SETTLE
    assert "vrate rate 0 1.2" in corner.bodies[0] and "xqpre " in corner.bodies[0]


def test_half_rate_figures_refuse_a_quarter_rate_run():
    quarter = qd.output("quarter")
    t = grid(duty.SETTLE + duty.MEASURED + 1, f=quarter)
    table = {"time": t, "far_i": clock(t, f=quarter), "far_q": clock(t, f=quarter, delay=0.25 / quarter)}
    with pytest.raises(wf.MeasurementError):
        duty.duty(FakeCorner(table))


def test_duty_bench_picks_q_when_q_is_worse(capsys):
    duty.duty(FakeCorner(synthetic_run(duty_i=0.505, duty_q=0.485, swing_i=0.79, swing_q=0.70)))
    figures = printed(capsys)
    assert figures["min_pct"] == pytest.approx(48.5, abs=0.05)
    assert figures["max_pct"] == pytest.approx(50.5, abs=0.05)
    assert figures["swing_mvppd"] == pytest.approx(700, abs=1)


def test_unloaded_circuit_leaves_out_div2_and_qed():
    corner = FakeCorner(synthetic_run())
    text = qd.circuit(corner, divider=False, detector=False)
    for name in ("xdiv2 ", "xdiv8_first ", "xqed ", "xdiv2.master_p"):
        assert name not in text
    for net in ("ib_div2", "ib_qed"):
        assert [line.split()[0] for line in text.splitlines() if f" {net} " in line] == ["xbias", f"cw_{net}"]
    assert "xqdiv " in text and text.count("lane_load") == 4


def test_duty_bench_fails_on_a_run_cut_short():
    table = synthetic_run()
    keep = table["time"] < (duty.SETTLE + 4) / F
    with pytest.raises(wf.MeasurementError):
        duty.duty(FakeCorner({name: column[keep] for name, column in table.items()}))


def test_garbled_table_fails(tmp_path):
    table = synthetic_run()
    rows = [f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(table["time"], table["far_i"], table["far_q"])]
    rows[300] = rows[300][:12] + " ****"
    (tmp_path / "duty.txt").write_text(" time far_i far_q\n" + "\n".join(rows) + "\n")
    with pytest.raises(wf.MeasurementError):
        wf.read_table(tmp_path / "duty.txt", ["time", "far_i", "far_q"])


def test_trim_levels_sign_and_magnitude():
    assert qd.trim_levels(31) == {"trim0": 1, "trim1": 1, "trim2": 1, "trim3": 1, "trim4": 1, "trim5": 1}
    assert qd.trim_levels(-31) == {"trim0": 1, "trim1": 1, "trim2": 1, "trim3": 1, "trim4": 1, "trim5": 0}
    assert qd.trim_levels(-6) == {"trim0": 0, "trim1": 1, "trim2": 1, "trim3": 0, "trim4": 0, "trim5": 0}
    assert qd.trim_levels(0)["trim5"] == 0
    with pytest.raises(Exception):
        qd.trim_levels(32)
