import math
from pathlib import Path

import numpy as np
import pytest

from dawnquad import soa
from dawnquad import waveform as wf
from dawnquad.deck import BenchError

CASES = Path(__file__).parent / "cases"
DEVICES = (CASES / "soa_devices.lib").read_text()
CARD = (CASES / "soa_card.lib").read_text()

NETLIST = """
.subckt pair tank_p tank_n common vss
xleft tank_p tank_n common vss sg13_lv_nmos w=4u l=0.13u
xright tank_n tank_p common vss sg13_lv_nmos w=4u l=0.13u
.ends
.subckt stage tank_p tank_n bias vss
xpair tank_p tank_n common vss pair
xtail common bias vss vss sg13_lv_nmos w=8u l=0.5u
xvaractor tune tank_p tune vss sg13_lv_nmos w=2u l=0.5u rfmode=1
xcap tank_p tank_n cap_cmim w=5u l=5u
.ends
vvdd vdd 0 1.2
xdut tank_p tank_n bias 0 stage
"""


def kit(card=CARD):
    return soa.kit_from_texts([DEVICES], [card])


def one_device(nets=None, card=CARD):
    nets = nets or ("drain", "gate", "source", "bulk")
    return soa.flatten(f"x1 {' '.join(nets)} sg13_lv_nmos w=1u l=0.13u\n", kit(card))


def table(time, **nodes):
    return {"time": np.asarray(time, dtype=float), **{f"v({name})": np.asarray(value, dtype=float)
                                                       for name, value in nodes.items()}}


def quiet(time):
    return np.zeros_like(time)


# model card

def test_limits_are_read_per_model():
    limits = soa.read_limits(CARD)
    assert limits["sg13g2_lv_nmos_psp"]["vgb_max"] == pytest.approx(1.6)
    assert limits["sg13g2_lv_nmos_psp_rf"]["vds_max"] == pytest.approx(1.5)
    assert set(limits["sg13g2_lv_pmos_psp"]) == {"vgs_max", "vgd_max", "vgb_max", "vds_max", "vdb_max", "vsb_max"}


def test_a_limit_that_is_not_a_number_fails():
    with pytest.raises(BenchError, match="not a number"):
        soa.read_limits(CARD.replace("VDB_MAX = 1.6", "VDB_MAX = high", 1))


def test_a_model_with_some_limits_missing_fails():
    with pytest.raises(BenchError, match="only some limits"):
        soa.read_limits(CARD.replace("+ VDS_MAX = 1.5 VDB_MAX = 1.5 VSB_MAX = 1.5\n", ""))


def test_a_card_without_limits_fails_at_the_device():
    card = "\n".join(line for line in CARD.splitlines() if "_MAX" not in line)
    with pytest.raises(BenchError, match="no terminal limits"):
        one_device(card=card)


# devices

def test_flattening_names_nets_as_ngspice_does():
    devices = {device.name: device for device in soa.flatten(NETLIST, kit())}
    assert sorted(devices) == ["xdut.xpair.xleft", "xdut.xpair.xright", "xdut.xtail", "xdut.xvaractor"]
    assert devices["xdut.xpair.xleft"].nets == {"d": "tank_p", "g": "tank_n", "s": "xdut.common", "b": "0"}
    assert devices["xdut.xvaractor"].nets["d"] == "xdut.tune"


def test_rfmode_picks_the_rf_model_and_its_limits():
    devices = {device.name: device for device in soa.flatten(NETLIST, kit())}
    assert devices["xdut.xvaractor"].models == ("sg13g2_lv_nmos_psp_rf",)
    assert devices["xdut.xvaractor"].limits["gate-bulk"] == pytest.approx(1.5)
    assert devices["xdut.xtail"].models == ("sg13g2_lv_nmos_psp",)
    assert devices["xdut.xtail"].limits["gate-bulk"] == pytest.approx(1.6)


def test_an_unknown_cell_fails():
    with pytest.raises(BenchError, match="neither"):
        soa.flatten("x1 a b c d nokit_nmos w=1u\n", kit())


def test_a_deck_without_mos_fails():
    with pytest.raises(BenchError, match="no MOS"):
        soa.flatten("xcap a b cap_cmim w=1u l=1u\n", kit())


# counting

def test_one_pair_50_mv_over():
    devices = one_device()
    time = np.linspace(0, 1e-9, 101)
    gate = 1.65 * np.cos(2 * math.pi * 2e9 * time) ** 2
    middle = np.full_like(time, 0.5)
    waves = table(time, drain=middle, gate=gate, source=middle, bulk=quiet(time))
    found = soa.count(devices, soa.table_extremes(waves, devices, 0.0, 1e-9))
    assert found.over == 1
    assert found.margin * 1e3 == pytest.approx(-50, abs=1e-6)
    assert found.worst[:2] == ("x1", "gate-bulk")
    assert found.worst[2:] == pytest.approx((1.65, 1.6))


def test_the_window_leaves_the_start_out():
    devices = one_device()
    time = np.linspace(0, 2e-9, 201)
    gate = np.where(time < 1e-9, 3.0, 1.0)
    waves = table(time, drain=quiet(time), gate=gate, source=quiet(time), bulk=quiet(time))
    found = soa.count(devices, soa.table_extremes(waves, devices, 1.2e-9, 2e-9))
    assert found.over == 0
    assert found.margin == pytest.approx(0.6)


@pytest.mark.parametrize("first, second", [(1.70, 1.62), (1.62, 1.70)])
def test_two_devices_over_in_both_orders(first, second):
    devices = soa.flatten("xa a_d a_g 0 0 sg13_lv_nmos\nxb b_d b_g 0 0 sg13_lv_nmos\n", kit())
    time = np.linspace(0, 1e-9, 11)
    waves = table(time, a_d=np.full_like(time, 1.0), a_g=np.full_like(time, first),
                  b_d=np.full_like(time, 1.0), b_g=np.full_like(time, second))
    found = soa.count(devices, soa.table_extremes(waves, devices, 0.0, 1e-9))
    # each gate is over against its source and its bulk
    assert found.over == 4
    worst = "xa" if first > second else "xb"
    assert found.worst[0] == worst
    assert found.margin == pytest.approx(1.6 - max(first, second))


def test_the_largest_of_several_runs_counts():
    devices = one_device()
    time = np.linspace(0, 1e-9, 11)
    low = table(time, drain=quiet(time), gate=np.full_like(time, 1.0), source=quiet(time), bulk=quiet(time))
    high = table(time, drain=quiet(time), gate=np.full_like(time, 1.7), source=quiet(time), bulk=quiet(time))
    runs = [soa.table_extremes(waves, devices, 0.0, 1e-9) for waves in (low, high)]
    for order in (runs, runs[::-1]):
        found = soa.count(devices, soa.largest(*order))
        assert found.over == 3
        assert found.margin == pytest.approx(-0.1)


def test_each_block_names_its_own_worst_pair():
    devices = soa.flatten("xa a_d a_g a_s 0 sg13_lv_nmos\nxb b_d b_g 0 0 sg13_lv_nmos\n", kit())
    time = np.linspace(0, 1e-9, 11)
    waves = table(time, a_d=np.full_like(time, 0.2), a_g=np.full_like(time, 1.1), a_s=np.full_like(time, -0.1),
                  b_d=np.full_like(time, 1.3), b_g=np.full_like(time, 0.1))
    worst = soa.worst_by_block(devices, soa.table_extremes(waves, devices, 0.0, 1e-9))
    assert worst["xa"][:3] == ("xa", "gate-source", pytest.approx(1.2))
    assert worst["xb"][:3] == ("xb", "drain-source", pytest.approx(1.3))


# bad input

def test_a_device_whose_nets_are_missing_fails():
    devices = one_device()
    time = np.linspace(0, 1e-9, 11)
    waves = table(time, drain=quiet(time), gate=quiet(time), source=quiet(time))
    with pytest.raises(BenchError, match="no v\\(bulk\\)"):
        soa.table_extremes(waves, devices, 0.0, 1e-9)


def test_a_table_cut_short_fails(tmp_path):
    devices = one_device()
    time = np.linspace(0, 1e-9, 11)
    lines = [" time v(drain) v(gate) v(source) v(bulk)"]
    lines += [f" {t:.6e} 0 1.0 0 0" for t in time]
    whole = tmp_path / "whole.txt"
    whole.write_text("\n".join(lines[:7]) + "\n")
    with pytest.raises(BenchError, match="not the window"):
        soa.table_extremes(wf.read_table(whole), devices, 0.0, 1e-9)
    cut = tmp_path / "cut.txt"
    cut.write_text("\n".join(lines[:7] + [lines[7][:15]]) + "\n")
    with pytest.raises(wf.MeasurementError):
        wf.read_table(cut)


def test_a_field_that_is_not_a_number_fails(tmp_path):
    lines = [" time v(drain) v(gate) v(source) v(bulk)", " 0 0 1.0 0 0", " 1e-10 0 nan? 0 0", " 2e-10 0 1.0 0 0"]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(wf.MeasurementError):
        wf.read_table(garbled)


def test_a_value_that_is_not_finite_fails():
    devices = one_device()
    time = np.linspace(0, 1e-9, 11)
    gate = np.full_like(time, 1.0)
    gate[4] = np.nan
    waves = table(time, drain=quiet(time), gate=gate, source=quiet(time), bulk=quiet(time))
    with pytest.raises(BenchError, match="not a finite"):
        soa.table_extremes(waves, devices, 0.0, 1e-9)


# extremes from ngspice

def test_probe_values_map_back_to_every_device(tmp_path):
    devices = soa.flatten(NETLIST, kit())
    pairs = soa.unique_pairs(devices)
    saved, lines = soa.probe(devices, "ref_buf", 0.6, (2, 12))
    assert "v(xdut.common)" in saved and "v(0)" not in saved
    assert lines.count("vecmax") == len(pairs)
    values = {pair: 0.1 * (index + 1) for index, pair in enumerate(pairs)}
    text = ["window 1e-09 4e-08"] + [f"{index} {values[pair]:g}" for index, pair in enumerate(pairs)]
    path = tmp_path / "soa.txt"
    path.write_text("\n".join(text) + "\n")
    window, extremes = soa.read_probe(path, devices)
    assert window == (1e-9, 4e-8)
    left = {device.name: device for device in devices}["xdut.xpair.xleft"]
    assert extremes["xdut.xpair.xleft", "gate-drain"] == pytest.approx(values["tank_n", "tank_p"])
    assert extremes["xdut.xpair.xleft", "drain-bulk"] == pytest.approx(values["tank_p", "0"])
    assert left.nets["b"] == "0"


@pytest.mark.parametrize("damage", ["short", "word", "window"])
def test_a_damaged_probe_file_fails(tmp_path, damage):
    devices = soa.flatten(NETLIST, kit())
    pairs = soa.unique_pairs(devices)
    text = ["window 1e-09 4e-08"] + [f"{index} 0.5" for index in range(len(pairs))]
    if damage == "short":
        text = text[:-1]
    elif damage == "word":
        text[3] = "2 (null)"
    else:
        text = text[1:]
    path = tmp_path / "soa.txt"
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(BenchError):
        soa.read_probe(path, devices)


# settling

def tank(time, rate):
    """An 8 GHz tank growing from 20 mV to 1.1 V at the given rate in 1/s."""
    envelope = 1.1 / (1 + (1.1 / 0.02 - 1) * np.exp(-rate * time))
    return envelope * np.sin(2 * math.pi * 8e9 * time)


def test_a_settling_tank_is_counted_after_it_settles():
    time = np.arange(0, 16e-9, 2.5e-12)
    start, peaks = soa.settled_start(time, tank(time, 3e9), 16e-9)
    settled = np.max(np.abs(tank(time, 3e9)[time >= start]))
    assert 2e-9 < start < 8e-9
    assert abs(settled / 1.1 - 1) < 0.01
    assert len(peaks) == int(16e-9 * 8e9) // soa.WINDOW_CYCLES - 1


def test_a_tank_still_growing_fails():
    time = np.arange(0, 16e-9, 2.5e-12)
    with pytest.raises(BenchError, match="not settled"):
        soa.settled_start(time, tank(time, 0.25e9), 16e-9)
