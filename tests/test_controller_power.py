import re

import pytest

from dawnquad import controller_power as power
from dawnquad.deck import BenchError


def netlist(clk_flops, fb_flops=0):
    lines = ["module dq_ctrl(clk, fb);"]
    lines += [f"  sg13g2_dfrbpq_1 a{k} (\n    .CLK(clk),\n    .D(d),\n    .Q(q{k}),\n    .RESET_B(r)\n  );"
              for k in range(clk_flops)]
    lines += [f"  sg13g2_dfrbpq_1 b{k} (.CLK(fb), .D(e), .Q(p{k}), .RESET_B(r));" for k in range(fb_flops)]
    return "\n".join(lines) + "\nendmodule\n"


def loads(text):
    """Net to the number of pins that it drives, and net to its driver, from the buffered netlist."""
    fanout, driver = {}, {}
    for match in re.finditer(r"\.(CLK|A)\((\w+)\)", text):
        fanout[match[2]] = fanout.get(match[2], 0) + 1
    for match in re.finditer(r"(\w+) \(\.A\((\w+)\), \.X\((\w+)\)\)", text):
        driver[match[3]] = match[2]
    return fanout, driver


@pytest.mark.parametrize("sinks, leaf, buffers", [(1, 8, 1), (8, 8, 1), (9, 8, 3), (64, 8, 9), (70, 8, 12),
                                                  (270, 8, 40), (270, 5, 62), (5, 5, 1), (6, 5, 3)])
def test_clock_tree_has_a_buffer_for_every_few_loads(sinks, leaf, buffers):
    text, count = power.clock_tree(netlist(sinks, 5), "clk", cluster=8, leaf=leaf)
    assert count == buffers
    fanout, driver = loads(text)
    assert fanout.get("clk") == 1
    assert max(fanout.values()) <= 8
    assert max(count for net, count in fanout.items() if "_leaf_" in net) == min(leaf, sinks)
    assert "clk" not in re.findall(r"\.CLK\((\w+)\)", text)
    # every flop reaches clk through the tree, and fb is left alone
    for net in re.findall(r"\.CLK\((clk_\w+)\)", text):
        hops = 0
        while net != "clk":
            net, hops = driver[net], hops + 1
        assert hops >= 1
    assert re.findall(r"\.CLK\((\w+)\)", text).count("fb") == 5


def test_clock_tree_buffers_leaves_and_trunk_with_their_cells():
    text, _ = power.clock_tree(netlist(20), "clk", cluster=8, leaf=8)
    leaves = re.findall(r"(sg13g2_\w+) \w+ \(\.A\(\w+\), \.X\(clk_leaf_\d+\)\)", text)
    trunks = re.findall(r"(sg13g2_\w+) \w+ \(\.A\(\w+\), \.X\(clk_trunk_\d+_\d+\)\)", text)
    assert leaves == [power.LEAF_BUFFER] * 3
    assert trunks == [power.TRUNK_BUFFER]
    assert text.count("wire clk_leaf_") == 3


def test_clock_tree_refuses_a_clock_without_flops_or_two_modules():
    with pytest.raises(BenchError, match="no flop"):
        power.clock_tree(netlist(3), "fb")
    with pytest.raises(BenchError, match="one module"):
        power.clock_tree(netlist(3) + netlist(2), "clk")


REPORT = """Annotated 7457 pin activities.
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.472932e-03 2.913653e-05 1.526979e-07 2.502221e-03  80.2%
Combinational        4.034770e-05 7.720699e-05 2.148766e-07 1.177696e-04   3.8%
Clock                1.529252e-04 3.481978e-04 9.441721e-09 5.011325e-04  16.1%
------------------------------------------------------------------------
Total                2.666206e-03 4.545413e-04 3.770192e-07 3.121124e-03 100.0%
                            85.4%        14.6%         0.0%
"""


def test_total_power_reads_the_total_line():
    assert power.total_power(REPORT) == pytest.approx(3.121124e-3)
    # not the sequential group's, which comes first
    assert power.total_power(REPORT) != pytest.approx(2.502221e-3)


def test_total_power_refuses_garbled_or_missing_totals():
    with pytest.raises(BenchError, match="0 totals"):
        power.total_power(REPORT.replace("Total     ", "Sum       "))
    with pytest.raises(BenchError, match="2 totals"):
        power.total_power(REPORT + REPORT.splitlines()[-2] + "\n")
    with pytest.raises(BenchError, match="unreadable"):
        power.total_power(REPORT.replace("3.121124e-03 100.0%", "3.121124e-03"))
    with pytest.raises(BenchError, match="unreadable"):
        power.total_power(REPORT.replace("4.545413e-04", "nan-ish"))
    with pytest.raises(BenchError, match="add up"):
        power.total_power(REPORT.replace("3.121124e-03", "6.242248e-03"))
    with pytest.raises(BenchError):
        power.total_power(REPORT.replace("2.666206e-03", "-2.666206e-03"))


def test_plant_runs_the_rate_and_reference_asked_for(tmp_path):
    path = tmp_path / "plant.txt"
    power.plant(path, 240e6, "quarter")
    lines = path.read_text().splitlines()
    assert lines[0] == "rate quarter"
    assert "f_ref 2.4e+08" in lines
    assert lines[3].split()[1:].count("1") == power.PLANT_OFS + 1
    power.plant(path, 250e6, "half")
    assert not path.read_text().startswith("rate")


def test_script_sets_both_clocks_from_the_reference(tmp_path):
    text = power.script(tmp_path / "dq_ctrl.v", tmp_path / "power.vcd", 250e6)
    assert "-period 8.000000 [get_ports clk]" in text
    assert "-period 4.000000 [get_ports fb]" in text
    assert "read_vcd -scope TOP/dq_ctrl" in text


def test_a_missing_gate_level_harness_names_the_make_target(tmp_path):
    with pytest.raises(BenchError, match="make harness"):
        power.built(tmp_path / "power_harness")


def test_script_takes_the_extraction_in_place_of_the_wire_estimate(tmp_path):
    estimated = power.script(tmp_path / "dq_ctrl.v", tmp_path / "power.vcd", 250e6)
    routed = power.script(tmp_path / "6_final.v", tmp_path / "power.vcd", 250e6, tmp_path / "6_final.spef")
    assert "set_load" in estimated and "read_spef" not in estimated
    assert "set_load" not in routed and f"read_spef {tmp_path / '6_final.spef'}" in routed
    assert "set_propagated_clock" in routed
