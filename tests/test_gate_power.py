from pathlib import Path

import pytest

from midstep.gate_power import PowerError, instances, power_rows, sequencer_cells, shares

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
