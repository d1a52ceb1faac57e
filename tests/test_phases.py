import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

from midstep.measure import MeasureError
from midstep.phases import instance_ports, non_overlap, restore_edges, worst_non_overlap
from midstep.stress import read_netlist

ROOT = pathlib.Path(__file__).resolve().parents[1]
NS = 1e-9
TIME = np.arange(0, 100.001, 0.01) * NS
SUPPLY = 1.2
REFERENCE = 1.0


def ramp(start, stop, low, high):
    """A level that moves linearly from low to high between start and stop (ns)."""
    return low + (high - low) * np.clip((TIME / NS - start) / (stop - start), 0, 1)


def pulse(rise, fall, low, high, edge):
    """High from rise to fall (ns), with linear edges edge ns long."""
    return ramp(rise, rise + edge, 0, 1) * (1 - ramp(fall, fall + edge, 0, 1)) * (high - low) + low


def phase(on_times, edge=2.0):
    """nline, gate and pline of a phase whose switches conduct over on_times [(start, stop)] in ns.

    Each nline and gate edge takes edge ns from rail to rail, pline the same in the other sense.
    """
    nline = np.zeros_like(TIME)
    gate = np.zeros_like(TIME)
    for start, stop in on_times:
        nline += pulse(start, stop, 0, SUPPLY, edge)
        gate += pulse(start, stop, 0, 1.7, edge)
    pline = SUPPLY - nline
    return {"pline": ("pmos", pline), "nline": ("nmos", nline), "gate": ("nmos", gate)}


RESTORE = pulse(10, 50, 0, SUPPLY, 0.2)


def edges_of(a_on, b_on, restore=RESTORE, reference=REFERENCE):
    return non_overlap(TIME, restore, np.full_like(TIME, SUPPLY), np.full_like(TIME, reference),
                       {"a": phase(a_on), "b": phase(b_on)})


# with 2 ns edges the gate line, which swings 1.7 V, is the first line on and the last off at 0.25 V
ON = 2 * 0.25 / 1.7
OFF = 2 * (1 - 0.25 / 1.7)


def test_known_gaps_at_both_edges():
    # phase b goes off from 11 ns and a comes on from 14 ns; a goes off from 51 ns and b comes on at 56 ns
    edges = edges_of([(14, 51)], [(0, 11), (56, 200)])
    assert len(edges) == 2
    (first, off1, on1), (second, off2, on2) = edges
    assert first == pytest.approx(10.1 * NS, abs=0.01 * NS)
    assert second == pytest.approx(50.1 * NS, abs=0.01 * NS)
    assert off1 / NS == pytest.approx(11 + OFF, abs=0.005)
    assert on1 / NS == pytest.approx(14 + ON, abs=0.005)
    assert off2 / NS == pytest.approx(51 + OFF, abs=0.005)
    assert on2 / NS == pytest.approx(56 + ON, abs=0.005)


def test_worst_gap_in_both_orders():
    gap, edge = worst_non_overlap(edges_of([(14, 51)], [(0, 11), (56, 200)]))
    assert gap / NS == pytest.approx(3 + ON - OFF, abs=0.005)
    assert edge == pytest.approx(10.1 * NS, abs=0.01 * NS)
    gap, edge = worst_non_overlap(edges_of([(16, 51)], [(0, 11), (53, 200)]))
    assert gap / NS == pytest.approx(2 + ON - OFF, abs=0.005)
    assert edge == pytest.approx(50.1 * NS, abs=0.01 * NS)


def test_overlap_is_negative():
    gap, _ = worst_non_overlap(edges_of([(11, 51)], [(0, 12), (56, 200)]))
    assert gap / NS == pytest.approx(-1 + ON - OFF, abs=0.005)
    assert gap < 0


def test_phase_already_on_at_the_edge_counts_from_the_edge():
    edges = edges_of([(8, 51)], [(0, 11), (56, 200)])
    assert edges[0][2] == pytest.approx(edges[0][0])


def test_pmos_lines_judged_against_the_reference():
    def gap(reference):
        lines = {"a": {"pline": phase([(14, 51)])["pline"]}, "b": {"pline": phase([(0, 11), (56, 200)])["pline"]}}
        flat = np.full_like(TIME, SUPPLY)
        return non_overlap(TIME, RESTORE, flat, np.full_like(TIME, reference), lines)[0]
    # pline conducts below vref - 0.25 V: 0.75 V, reached 1.25 ns into its rise and 0.75 ns into its fall
    edge, off, on = gap(1.0)
    assert ((on - off) / NS) == pytest.approx(14.75 - 12.25, abs=0.005)
    # with vref at 1.2 V the level is 0.95 V, which the rising line leaves later and the falling line meets sooner
    edge, off, on = gap(1.2)
    assert ((on - off) / NS) == pytest.approx(14 + 2 * 0.25 / 1.2 - (11 + 2 * 0.95 / 1.2), abs=0.005)


def test_restore_edges_and_directions():
    edges = restore_edges(TIME, RESTORE, np.full_like(TIME, SUPPLY))
    assert [rising for _, rising in edges] == [True, False]


def test_line_still_on_at_the_next_edge_fails():
    with pytest.raises(MeasureError, match="still conducts"):
        edges_of([(14, 51)], [(0, 60), (70, 200)])


def test_phase_never_on_fails():
    with pytest.raises(MeasureError, match="never conducts"):
        edges_of([], [(0, 11), (56, 200)])


def test_garbled_inputs_fail():
    lines = {"a": phase([(14, 51)]), "b": phase([(0, 11), (56, 200)])}
    flat = np.full_like(TIME, SUPPLY)
    with pytest.raises(MeasureError):
        non_overlap(TIME[:-1], RESTORE, flat, flat, lines)
    with pytest.raises(MeasureError, match="no edge"):
        non_overlap(TIME, np.zeros_like(TIME), flat, flat, lines)
    broken = RESTORE.copy()
    broken[100] = np.nan
    with pytest.raises(MeasureError):
        non_overlap(TIME, broken, flat, flat, lines)
    with pytest.raises(MeasureError):
        non_overlap(TIME, RESTORE, flat, flat, {"a": lines["a"]})
    with pytest.raises(MeasureError):
        worst_non_overlap([])


DECK = """\
made-up deck title
vsupply vddd 0 1.2
xgenerator vref v3q vhalf v1q restore vddd 0 step_generator
.subckt step_generator vref v3q vhalf v1q restore vddd vss
xn nline_a pline_a vss vss sg13_lv_nmos w=1u l=0.13u
.ends step_generator
"""


def test_instance_ports(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    model, ports = instance_ports(read_netlist(deck, title=True), "xgenerator")
    assert model == "step_generator"
    assert ports["restore"] == "restore" and ports["vss"] == "0" and ports["vref"] == "vref"
    with pytest.raises(MeasureError):
        instance_ports(read_netlist(deck, title=True), "xnothing")
    deck.write_text(DECK.replace("restore vddd 0 step_generator", "restore vddd step_generator"))
    with pytest.raises(MeasureError):
        instance_ports(read_netlist(deck, title=True), "xgenerator")


def test_post_prints_the_non_overlap(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    lines = {"a": phase([(14, 51)]), "b": phase([(0, 11), (56, 200)])}
    columns = {"restore": RESTORE, "vddd": np.full_like(TIME, SUPPLY), "vref": np.full_like(TIME, REFERENCE)}
    for name in "ab":
        for line, (_, values) in lines[name].items():
            columns[f"xgenerator.{line}_{name}"] = values
    table = np.column_stack([TIME] + list(columns.values()))
    with open(tmp_path / "stress.dat", "w") as handle:
        handle.write(" ".join(["time"] + list(columns)) + "\n")
        np.savetxt(handle, table)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post_stress.py"), "stress.dat", "xgenerator"],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["non_overlap_edges"]) == 2
    assert float(figures["non_overlap_ns"]) == pytest.approx(3 + ON - OFF, abs=0.01)
    (tmp_path / "stress.dat").write_text("time restore\n0 0\n1e-9 1.2\n")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "post_stress.py"), "stress.dat", "xgenerator"],
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode != 0
