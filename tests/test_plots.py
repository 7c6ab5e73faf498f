import re

import numpy as np
import pytest

from dawnquad import plots
from dawnquad import waveform as wf

PERIOD = 1 / 245e6


def clock(time, delay, edge=80e-12, high=1.2):
    phase = np.mod(time - delay, PERIOD)
    return high * (np.clip(phase / edge, 0, 1) - np.clip((phase - PERIOD / 2) / edge, 0, 1))


def glitch(time, edges, height, width):
    """Triangular dip of height and base width after each edge."""
    dip = np.zeros_like(time)
    for edge in edges:
        dip = np.maximum(dip, height * np.clip(1 - np.abs(time - edge - width / 2) / (width / 2), 0, 1))
    return -dip


def loop_table(path, cycles=12, late=5e-12, rows=None, drift=0.01):
    time = np.arange(0, cycles * PERIOD, 2.5e-12)
    edges = np.arange(cycles) * PERIOD + 0.1e-9
    vctrl = 0.6 + drift * time / time[-1] + glitch(time, edges, 0.05, 150e-12)
    columns = [time, clock(time, 0.1e-9), clock(time, 0.1e-9 + late), vctrl]
    lines = [" ".join(plots.LOCK_COLUMNS)]
    lines += [" ".join(f"{value:.15e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines[:rows]) + "\n")
    return edges


# cycle means

def test_cycle_mean_of_a_ramp_is_its_middle():
    time = np.linspace(0, 4e-9, 4001)
    means = plots.cycle_means(time, 2 * time / 1e-9, [0, 1e-9, 3e-9])
    assert means == pytest.approx([1.0, 4.0])


def test_cycle_mean_of_the_glitch():
    # 50 mV by 150 ps a cycle averages to 0.92 mV below the level
    time = np.arange(0, 3 * PERIOD, 1e-12)
    edges = np.arange(3) * PERIOD + 0.2e-9
    means = plots.cycle_means(time, 0.6 + glitch(time, edges, 0.05, 150e-12), edges)
    assert means == pytest.approx(0.6 - 0.5 * 0.05 * 150e-12 / PERIOD, abs=2e-6)


def test_cycle_means_need_two_edges():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(wf.MeasurementError):
        plots.cycle_means(time, time, [0.5e-9])


def test_cycle_means_refuse_edges_past_the_waveform():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(wf.MeasurementError):
        plots.cycle_means(time, time, [0.5e-9, 2e-9])


# lock transient

def test_lock_plot_draws_a_table(tmp_path, capsys):
    source = tmp_path / "loop.txt"
    loop_table(source, drift=0.0)
    target = tmp_path / "lock.png"
    plots.lock(source, target, "test")
    assert target.stat().st_size > 0
    said = capsys.readouterr().out
    assert str(source) in said
    assert "last offset 5.00 ps" in said
    swing = float(re.search(r"vctrl ([\d.]+) mV peak to peak", said).group(1))
    assert swing == pytest.approx(50, abs=0.5)


def test_lock_plot_refuses_a_truncated_table(tmp_path):
    source = tmp_path / "loop.txt"
    loop_table(source)
    text = source.read_text().splitlines()
    source.write_text("\n".join(text[:-1] + [text[-1][:20]]) + "\n")
    with pytest.raises(wf.MeasurementError):
        plots.lock(source, tmp_path / "lock.png", "test")


def test_lock_plot_refuses_a_short_run(tmp_path):
    source = tmp_path / "loop.txt"
    loop_table(source, rows=int(2.5 * PERIOD / 2.5e-12))
    with pytest.raises(wf.MeasurementError):
        plots.lock(source, tmp_path / "lock.png", "test")


def test_lock_plot_refuses_a_table_without_vctrl(tmp_path):
    source = tmp_path / "loop.txt"
    loop_table(source)
    source.write_text(source.read_text().replace("v(xdut.vctrl)", "v(xdut.other)", 1))
    with pytest.raises(wf.MeasurementError):
        plots.lock(source, tmp_path / "lock.png", "test")


# tuning curves

def test_tuning_reads_bands_sorted_by_voltage(tmp_path):
    source = tmp_path / "vco_tuning.csv"
    source.write_text("band,vctrl_v,freq_ghz\n1,0.9,7.5\n1,0.3,7.3\n0,0.3,7.9\n")
    assert plots.read_tuning(source) == {0: [(0.3, 7.9)], 1: [(0.3, 7.3), (0.9, 7.5)]}
    plots.tuning(source, tmp_path / "tuning.png", "test")
    assert (tmp_path / "tuning.png").stat().st_size > 0


@pytest.mark.parametrize("text", ["band,vctrl_v,freq_ghz\n", "band,vctrl_v\n0,0.3\n",
                                  "band,vctrl_v,freq_ghz\n0,0.3,7.9\n1,0.3\n",
                                  "band,vctrl_v,freq_ghz\n0,0.3,nan\n", "band,vctrl_v,freq_ghz\n0,0.3,x\n"])
def test_tuning_refuses_a_bad_table(tmp_path, text):
    source = tmp_path / "vco_tuning.csv"
    source.write_text(text)
    with pytest.raises(wf.MeasurementError):
        plots.read_tuning(source)


def test_main_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        plots.main(["lock", str(tmp_path / "none.txt"), str(tmp_path / "lock.png")])
    assert stopped.value.code == 1


# phase noise by source

def spectra_table(path, columns=("frequency", "total", "vco", "pump", "free_running"), rows=None, pump_level=-120.0):
    frequency = np.logspace(5, 8, 31)
    vco = -100 - 20 * np.log10(frequency / 1e5)
    pump = np.full(frequency.shape, pump_level)
    values = {"frequency": frequency, "vco": vco, "pump": pump, "free_running": vco + 3,
              "total": 10 * np.log10(10 ** (vco / 10) + 10 ** (pump / 10))}
    lines = [" ".join(columns)] + [" ".join(f"{values[name][k]:.9e}" for name in columns)
                                   for k in range(len(frequency))]
    path.write_text("\n".join(lines[:rows]) + "\n")


def test_phase_noise_plot_names_the_largest_source_at_one_megahertz(tmp_path, capsys):
    source = tmp_path / "noise_spectra.txt"
    spectra_table(source)
    target = tmp_path / "phase_noise.png"
    plots.phase_noise(source, target, "test")
    assert target.stat().st_size > 0
    said = capsys.readouterr().out
    assert "2 sources" in said
    # the vco at 1 MHz is -120 dBc/Hz like the pump, so the total is 3 dB above
    assert "total -117.0 dBc/Hz at 1 MHz" in said


@pytest.mark.parametrize("pump_level, largest", [(-130.0, "vco"), (-110.0, "pump")])
@pytest.mark.parametrize("columns", [("frequency", "total", "vco", "pump", "free_running"),
                                     ("frequency", "pump", "free_running", "vco", "total")])
def test_phase_noise_plot_picks_the_larger_source_in_either_column_order(tmp_path, capsys, columns, pump_level,
                                                                         largest):
    source = tmp_path / "noise_spectra.txt"
    spectra_table(source, columns, pump_level=pump_level)
    plots.phase_noise(source, tmp_path / "phase_noise.png", "test")
    assert f"largest there {largest}" in capsys.readouterr().out


@pytest.mark.parametrize("columns", [("frequency", "vco", "pump", "free_running"),
                                     ("frequency", "total", "free_running"),
                                     ("frequency", "total", "vco", "pump")])
def test_phase_noise_plot_refuses_missing_columns(tmp_path, columns):
    source = tmp_path / "noise_spectra.txt"
    spectra_table(source, columns)
    with pytest.raises(wf.MeasurementError):
        plots.phase_noise(source, tmp_path / "phase_noise.png", "test")


@pytest.mark.parametrize("tail", ["1.1e8 -1.2e2\n", "1.1e8 -120 -121 -122 x\n", "1.1e8 -120 -121 -122 nan\n"])
def test_phase_noise_plot_refuses_a_garbled_last_row(tmp_path, tail):
    source = tmp_path / "noise_spectra.txt"
    spectra_table(source)
    with open(source, "a") as handle:
        handle.write(tail)
    with pytest.raises(wf.MeasurementError):
        plots.phase_noise(source, tmp_path / "phase_noise.png", "test")


# supply tone

MODEL_LOG = """band = 6
icp_up_ua = 200.88
icp_down_ua = 202.79
r_kohm = 10.920
c1_pf = 24.019
c2_pf = 0.6196
kvco_mhz_per_v = 280.46
pole_mhz = 367.7
delay_ns = 3.1356
"""


def test_fitted_loop_reads_the_model_benchs_fits(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(MODEL_LOG)
    loop = plots.fitted_loop(log)
    assert loop.icp == pytest.approx(201.835e-6) and loop.r == pytest.approx(10.92e3)
    assert loop.kvco == pytest.approx(280.46e6) and loop.delay == pytest.approx(3.1356e-9) and loop.ratio == 32


def test_fitted_loop_fails_on_a_missing_or_garbled_figure(tmp_path):
    log = tmp_path / "command.log"
    log.write_text(MODEL_LOG.replace("r_kohm = 10.920\n", ""))
    with pytest.raises(wf.MeasurementError, match="r_kohm"):
        plots.fitted_loop(log)
    log.write_text(MODEL_LOG.replace("c1_pf = 24.019", "c1_pf = 24.0x9"))
    with pytest.raises(wf.MeasurementError, match="c1_pf"):
        plots.fitted_loop(log)


def test_supply_plot_needs_every_corners_pushing(tmp_path):
    for corner in ("typ", "slow"):
        (tmp_path / "vco" / corner).mkdir(parents=True)
        (tmp_path / "vco" / corner / "run.log").write_text("pushing_mhz_per_v = -191.5\n")
    (tmp_path / "model" / "typ_fref_mhz_245").mkdir(parents=True)
    (tmp_path / "model" / "typ_fref_mhz_245" / "command.log").write_text(MODEL_LOG)
    with pytest.raises(OSError):
        plots.supply(tmp_path, tmp_path / "supply.png", "test")
