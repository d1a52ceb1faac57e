from pathlib import Path

import pytest

from midstep.gate_power import (GROUPS, PowerError, groups, instances, ports, power_rows,
                                sequencer_cells, shares, split)

CASES = Path(__file__).parent / "cases"


def netlist():
    return instances((CASES / "gate_netlist.v").read_text())


def test_instances_by_plain_name():
    cells = netlist()
    assert set(cells) == {"clkbuf_0_ready", "stepped[8].gate/_2_", "stepped[8].side_p/_06_",
                          "output43", "code[0]$_DFFE_PN0N_", "output44"}
    cell, pins = cells["stepped[8].side_p/_06_"]
    assert cell == "sg13g2_nor2_1" and pins == {"A": "\\stepped[8].quarter_gated", "B": "outp",
                                                "Y": "net2"}


def test_buffer_behind_a_sequencer_joins_it():
    assert sequencer_cells(netlist()) == {"stepped[8].gate/_2_", "stepped[8].side_p/_06_",
                                          "output43"}


def test_synthesised_names_are_sequencers():
    cells = {"stepped_4__side_p_cell3": ("sg13g2_nor2_1", {}), "_12_": ("sg13g2_inv_1", {})}
    assert sequencer_cells(cells) == {"stepped_4__side_p_cell3"}


def test_netlist_without_sequencers_fails():
    with pytest.raises(PowerError, match="no sequencer"):
        sequencer_cells({"_12_": ("sg13g2_inv_1", {})})
    with pytest.raises(PowerError, match="no instance"):
        instances("module sar_control ();\nendmodule\n")


def test_escaped_names_are_read():
    rows = power_rows((CASES / "gate_power.json").read_text())
    assert rows["stepped[8].gate/_2_"] == (5.0e-08, 2.0e-10)
    assert len(rows) == 6


def test_shares_known_answer():
    rows = power_rows((CASES / "gate_power.json").read_text())
    sequencer, register, leakage = shares(rows, netlist(), 8000.0)
    assert sequencer == pytest.approx(1.8)
    assert register == pytest.approx(3.1)
    assert leakage == pytest.approx(0.0088)


def test_report_missing_an_instance_fails():
    rows = power_rows((CASES / "gate_power.json").read_text())
    del rows["output44"]
    with pytest.raises(PowerError, match="differ"):
        shares(rows, netlist(), 8000.0)


def test_garbled_report_fails():
    with pytest.raises(PowerError, match="unreadable"):
        power_rows('[{"name": "a", "internal": 1e-9}]')
    with pytest.raises(PowerError, match="unreadable"):
        power_rows("Error: no vcd\n")
    text = (CASES / "gate_power.json").read_text()
    with pytest.raises(PowerError, match="twice"):
        power_rows(text.replace('"output44"', '"output43"'))


# split by group; each instance of the split case draws its own power of two in pJ

def split_case():
    text = (CASES / "gate_split.v").read_text()
    return instances(text), *ports(text)


def test_ports_with_buses():
    inputs, outputs = ports((CASES / "gate_split.v").read_text())
    assert inputs == {"ready", "quarter", "outp", "hold"}
    assert outputs == {"half_p[8]", "code[0]", "code[1]"}


def test_groups_known_answer():
    group = groups(*split_case())
    assert group == {
        "_40_": "clock_buffers", "ready_buffer": "clock_buffers",
        "clkbuf_0_quarter": "clock_buffers", "clkload0": "clock_buffers",
        "_41_": "register_logic", "_42_": "register_logic", "place7": "buffers",
        "input3": "port_buffers", "output9": "port_buffers", "enable$_DLATCH_N_": "latches",
        "flag$_DFF_PN0_": "flip_flops", "stepped[8].side_p/_06_": "sequencers",
        "output8": "sequencers"}


def test_clock_inverter_joins_in_either_order():
    cells, inputs, outputs = split_case()
    reordered = dict(reversed(list(cells.items())))
    assert groups(reordered, inputs, outputs)["_40_"] == "clock_buffers"
    assert groups(cells, inputs, outputs)["_40_"] == "clock_buffers"


def test_split_known_answer():
    cells, inputs, outputs = split_case()
    rows = power_rows((CASES / "gate_split.json").read_text())
    energy = split(rows, cells, inputs, outputs, 8000.0)
    assert list(energy) == list(GROUPS)
    expected = {"clock_buffers": 3.625, "latches": 16.0, "flip_flops": 32.0, "buffers": 4.0,
                "port_buffers": 72.0, "register_logic": 0.3125, "sequencers": 384.0}
    assert energy == pytest.approx(expected, rel=1e-9)
    sequencer, register, _ = shares(rows, cells, 8000.0)
    assert sum(energy.values()) == pytest.approx(sequencer + register, rel=1e-12)
    assert energy["sequencers"] == pytest.approx(sequencer, rel=1e-12)


def test_split_scales_with_the_period():
    cells, inputs, outputs = split_case()
    rows = power_rows((CASES / "gate_split.json").read_text())
    assert split(rows, cells, inputs, outputs, 4000.0)["flip_flops"] == pytest.approx(16.0)


def test_split_without_a_self_timed_input_fails():
    text = (CASES / "gate_split.v").read_text().replace(" input quarter;\n", "")
    with pytest.raises(PowerError, match="quarter"):
        groups(instances(text), *ports(text))


def test_netlist_without_ports_fails():
    text = (CASES / "gate_split.v").read_text()
    with pytest.raises(PowerError, match="no input or no output"):
        ports(text.replace(" output [8:8] half_p;\n output [1:0] code;\n", ""))
    with pytest.raises(PowerError, match="no input or no output"):
        ports("module sar_control ();\nendmodule\n")


def test_split_report_missing_an_instance_fails():
    cells, inputs, outputs = split_case()
    rows = power_rows((CASES / "gate_split.json").read_text())
    del rows["place7"]
    with pytest.raises(PowerError, match="differ"):
        split(rows, cells, inputs, outputs, 8000.0)
