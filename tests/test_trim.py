import math

import numpy as np
import pytest

from dawnquad import trim
from dawnquad import waveform as wf


def clock(t, f, delay=0.0, duty=0.5, swing=0.35):
    """Differential CML-like clock: a sine clipped to a trapezoid."""
    phase = 2 * math.pi * f * (t - delay)
    shift = math.cos(math.pi * duty)
    return swing * np.clip(3 * (np.sin(phase + math.pi / 2 - math.pi * duty) - shift), -1, 1)


def write_run(folder, code, skew, f=trim.INPUT / 2, duty_q=0.5, prefix="trim", cycles=40.5):
    t = np.arange(0, cycles / f, 1 / f / 200)
    i_wave = clock(t, f)
    q_wave = clock(t, f, delay=(90 + skew) / 360 / f, duty=duty_q)
    rows = "\n".join(f"{a:.6e} {b:.6e} {c:.6e}" for a, b, c in zip(t, i_wave, q_wave))
    (folder / f"{prefix}_{code}.txt").write_text(" time far_i far_q\n" + rows + "\n")


def write_quarter_run(folder, code, skew, f=trim.INPUT / 4, duty_q=0.5):
    write_run(folder, code, skew, f, duty_q, prefix="quarter_trim", cycles=6.3)


def test_measure_reads_the_skew(tmp_path):
    write_run(tmp_path, 4, 1.5)
    assert trim.measure(tmp_path, 4)[0] == pytest.approx(1.5, abs=0.02)
    write_run(tmp_path, -4, -3.0)
    assert trim.measure(tmp_path, -4)[0] == pytest.approx(-3.0, abs=0.02)


def test_measure_reads_the_duty_of_each_clock(tmp_path):
    write_run(tmp_path, 0, 0.0, duty_q=0.52)
    _, duty_i, duty_q = trim.measure(tmp_path, 0)
    assert duty_i == pytest.approx(0.50, abs=0.002)
    assert duty_q == pytest.approx(0.52, abs=0.002)


def test_measure_refuses_a_divider_at_the_wrong_frequency(tmp_path):
    write_run(tmp_path, 0, 0.0, f=trim.INPUT / 2 * 1.01)
    with pytest.raises(wf.MeasurementError):
        trim.measure(tmp_path, 0)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    for code in trim.CODES:
        write_run(tmp_path, code, -0.3 + 0.25 * code)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["skew_up_deg"]) == pytest.approx(7.75, abs=0.05)
    assert float(figures["skew_down_deg"]) == pytest.approx(7.75, abs=0.05)
    assert float(figures["step_deg"]) == pytest.approx(0.25, abs=0.05)
    assert figures["reversals"] == "0"
    assert float(figures["untrimmed_skew_deg"]) == pytest.approx(-0.3, abs=0.02)


def test_main_fails_on_a_missing_run(tmp_path, monkeypatch):
    for code in trim.CODES[:-1]:
        write_run(tmp_path, code, 0.25 * code)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main() == 1


def test_main_fails_without_its_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert trim.main() == 1


def test_quarter_rate_reads_its_own_runs(tmp_path, monkeypatch, capsys):
    for code in trim.CODES:
        write_quarter_run(tmp_path, code, 0.1 + 0.24 * code)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main(["quarter"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["skew_up_deg"]) == pytest.approx(7.44, abs=0.05)
    assert float(figures["skew_down_deg"]) == pytest.approx(7.44, abs=0.05)
    assert float(figures["step_deg"]) == pytest.approx(0.24, abs=0.05)
    assert figures["reversals"] == "0"
    assert float(figures["untrimmed_skew_deg"]) == pytest.approx(0.1, abs=0.02)


def test_quarter_rate_refuses_a_half_rate_run(tmp_path, monkeypatch):
    for code in trim.CODES:
        write_run(tmp_path, code, 0.24 * code, prefix="quarter_trim", cycles=12.6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main(["quarter"]) == 1


def test_quarter_rate_fails_on_a_run_too_short(tmp_path, monkeypatch):
    for code in trim.CODES:
        write_run(tmp_path, code, 0.24 * code, trim.INPUT / 4, prefix="quarter_trim", cycles=5.5)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main(["quarter"]) == 1


def test_main_refuses_an_unknown_rate(tmp_path, monkeypatch):
    for code in trim.CODES:
        write_run(tmp_path, code, 0.25 * code)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert trim.main(["third"]) == 1
