from pathlib import Path

import pytest

from midstep.flow_reports import (CLEAR, WATCHED, FlowError, cell_summary, check_setup,
                                  count_pulses, expected_edges, first_edge_delay, icarus_sdf,
                                  route_violations, unconnected_supplies, worst_slack)

CASES = Path(__file__).parent / "cases"
CODES = [0, 1023, 512, 511, 341, 682, 85, 938]


def with_router_count(tmp_path, count):
    log = tmp_path / "route.log"
    text = (CASES / "flow_route.log").read_text()
    log.write_text(text.replace("Number of violations = 0.", f"Number of violations = {count}."))
    return log


# route violations

def test_clean_route_has_no_violation(tmp_path):
    empty = tmp_path / "drc.rpt"
    empty.write_text("")
    assert route_violations(empty, CASES / "flow_route.log") == 0


def test_report_listing_above_the_router_count_wins(tmp_path):
    assert route_violations(CASES / "flow_route_drc.rpt", with_router_count(tmp_path, 1)) == 2


def test_router_count_above_the_report_listing_wins(tmp_path):
    assert route_violations(CASES / "flow_route_drc.rpt", with_router_count(tmp_path, 5)) == 5


def test_antenna_nets_add_to_the_count(tmp_path):
    log = tmp_path / "route.log"
    text = (CASES / "flow_route.log").read_text()
    log.write_text(text + "[INFO ANT-0002] Found 3 net violations.\n")
    assert route_violations(CASES / "flow_route_drc.rpt", log) == 5


def test_missing_drc_report_fails():
    with pytest.raises(FlowError, match="missing"):
        route_violations(CASES / "no_such.rpt", CASES / "flow_route.log")


def test_unfinished_routing_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text((CASES / "flow_route.log").read_text().replace("Complete detail routing", ""))
    with pytest.raises(FlowError, match="no finished routing"):
        route_violations(CASES / "flow_route_drc.rpt", log)


def test_garbled_drc_report_fails(tmp_path):
    report = tmp_path / "drc.rpt"
    report.write_text("segmentation fault\n")
    with pytest.raises(FlowError, match="unreadable"):
        route_violations(report, CASES / "flow_route.log")


# supply pins

SUPPLIES = "supply pins checked: 524\nsupply pins unconnected: 0\n"


def test_connected_supplies():
    assert unconnected_supplies("[INFO ODB-0227] LEF file\n" + SUPPLIES) == 0


def test_floating_supply_pins_are_counted():
    text = ("unconnected supply pin ready_buffer2 VDD\nunconnected supply pin ready_buffer2 VSS\n"
            "supply pins checked: 524\nsupply pins unconnected: 2\n")
    assert unconnected_supplies(text) == 2


def test_supply_count_without_its_listing_fails():
    with pytest.raises(FlowError, match="2 unconnected supply pins counted, 0 listed"):
        unconnected_supplies(SUPPLIES.replace("unconnected: 0", "unconnected: 2"))


def test_missing_or_empty_supply_count_fails():
    with pytest.raises(FlowError, match="no single"):
        unconnected_supplies("supply pins checked: 524\n")
    with pytest.raises(FlowError, match="no supply pin"):
        unconnected_supplies(SUPPLIES.replace("524", "0"))


# slack

def test_slack_is_read():
    assert worst_slack("Startpoint: x\nworst slack max -0.0575\n", "max") == -0.0575
    assert worst_slack("worst slack min 0.1096\n", "min") == 0.1096


def test_slack_of_the_other_check_is_not_taken():
    with pytest.raises(FlowError, match="found 0"):
        worst_slack("worst slack min 0.1096\n", "max")


def test_two_slacks_fail():
    with pytest.raises(FlowError, match="found 2"):
        worst_slack("worst slack max 1.0\nworst slack max -1.0\n", "max")


def test_garbled_slack_fails():
    with pytest.raises(FlowError, match="unparsed"):
        worst_slack("worst slack max n/a\n", "max")


def test_unconstrained_slack_fails():
    with pytest.raises(FlowError, match="no constrained path"):
        worst_slack("worst slack max INF\n", "max")
    with pytest.raises(FlowError, match="no constrained path"):
        worst_slack("worst slack max 1e+30\n", "max")


def test_unclocked_pins_fail_the_setup_check():
    check_setup("read_sdc done\n")
    with pytest.raises(FlowError, match="unchecked"):
        check_setup("Warning: There are 2 unclocked register/latch pins.\n  code[0]/CLK\n")


# cells and area

def test_cells_and_area_are_read():
    assert cell_summary(CASES / "flow_report.log") == (416, 5786.0)


def test_report_without_area_fails(tmp_path):
    report = tmp_path / "report.log"
    report.write_text((CASES / "flow_report.log").read_text().split("Design area")[0])
    with pytest.raises(FlowError, match="no single cell report"):
        cell_summary(report)


def test_missing_cell_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        cell_summary(tmp_path / "6_report.log")


# expected sequence

def test_four_step_sequence_of_code_zero():
    edges = expected_edges(0, "four")
    # outp is high at every decision of code 0, so the p side steps
    assert edges[(1, "ref_p[8]")] == 1 and edges[(1, "low_n_p[8]")] == 1
    assert edges[(1, "q3_p[8]")] == edges[(1, "half_p[8]")] == edges[(1, "q1_n_p[8]")] == 2
    assert (1, "q3_n[8]") not in edges
    # restore rises with hold and moves at the falling quarters that end cycles 1, 2, 4, 5 and 6
    assert edges[(0, "restore")] == 1
    assert [window for window in range(CLEAR + 1) if (window, "restore") in edges] == [0, 1, 2, 4, 5, 6]
    assert all(edges[(window, "restore")] == 1 for window in (1, 2, 4, 5, 6))
    assert (6, "q3_p[3]") not in edges and edges[(6, "low_n_p[3]")] == 1
    assert sum(1 for window, _ in edges if window == 0) == 21


def test_one_step_sequence_has_no_steps_and_no_restore():
    edges = expected_edges(1023, "one")
    assert edges[(1, "ref_n[8]")] == 1 and edges[(1, "low_n_n[8]")] == 1
    assert not any(name.startswith(("q3", "half", "q1_n", "restore")) for _, name in edges)


def test_clear_releases_the_low_ways_and_the_other_side_refs():
    edges = {name: count for (window, name), count in expected_edges(0b1000000000, "four").items()
             if window == CLEAR}
    # the first decision of code 512 keeps the n side, every later one the p side
    assert edges["low_n_n[8]"] == 1 and edges["ref_p[8]"] == 1
    assert all(edges[f"low_n_p[{c}]"] == 1 and edges[f"ref_n[{c}]"] == 1 for c in range(8))
    assert edges["ref_d_p"] == edges["ref_d_n"] == 1 and len(edges) == 20


def test_glitch_at_the_clear_is_counted():
    text = (CASES / "flow_pulses_four.log").read_text()
    q1 = WATCHED.index("q1_n_p[8]")
    assert f"edges 0 {CLEAR} {q1} " not in text
    glitch = text.replace(f"window 0 {CLEAR}\n", f"edges 0 {CLEAR} {q1} 2\nwindow 0 {CLEAR}\n")
    assert count_pulses(glitch, CODES, "four") == (1, 0)


def test_unknown_mode_fails():
    with pytest.raises(FlowError):
        expected_edges(0, "two")


# pulse counts

def test_recorded_runs_have_no_pulse_error():
    assert count_pulses((CASES / "flow_pulses_four.log").read_text(), CODES, "four") == (0, 0)
    assert count_pulses((CASES / "flow_pulses_one.log").read_text(), CODES, "one") == (0, 0)


def test_run_judged_against_the_other_mode_fails_the_count():
    extra, missing = count_pulses((CASES / "flow_pulses_one.log").read_text(), CODES, "four")
    assert extra == 0 and missing > 0
    extra, missing = count_pulses((CASES / "flow_pulses_four.log").read_text(), CODES, "one")
    assert extra > 0 and missing == 0


def test_extra_and_missing_pulses_are_counted():
    text = (CASES / "flow_pulses_four.log").read_text()
    restore = WATCHED.index("restore")
    half = WATCHED.index("half_p[8]")
    assert f"edges 0 1 {restore} 1\n" in text and f"edges 0 1 {half} 2\n" in text
    glitch = text.replace(f"edges 0 1 {restore} 1\n", f"edges 0 1 {restore} 3\n")
    assert count_pulses(glitch, CODES, "four") == (1, 0)
    runt = text.replace(f"window 0 3\n", f"edges 0 3 {restore} 2\nwindow 0 3\n")
    assert count_pulses(runt, CODES, "four") == (1, 0)
    lost = text.replace(f"edges 0 1 {half} 2\n", "")
    assert count_pulses(lost, CODES, "four") == (0, 1)


def test_unfinished_run_fails():
    text = (CASES / "flow_pulses_four.log").read_text().replace("conversions = 8", "")
    with pytest.raises(FlowError, match="finished None of 8"):
        count_pulses(text, CODES, "four")


def test_missing_window_fails():
    text = (CASES / "flow_pulses_four.log").read_text().replace("window 3 5\n", "")
    with pytest.raises(FlowError, match="no edge counts"):
        count_pulses(text, CODES, "four")


def test_error_line_fails():
    text = "error: conversion 2 gave code 5\n" + (CASES / "flow_pulses_four.log").read_text()
    with pytest.raises(FlowError, match="gate-level run"):
        count_pulses(text, CODES, "four")


def test_repeated_or_unknown_counts_fail():
    text = (CASES / "flow_pulses_four.log").read_text()
    with pytest.raises(FlowError, match="twice"):
        count_pulses(text + "edges 0 0 48 1\n", CODES, "four")
    with pytest.raises(FlowError, match="out of range"):
        count_pulses(text + f"edges 0 0 {len(WATCHED)} 1\n", CODES, "four")


def test_first_edge_delay():
    assert first_edge_delay((CASES / "flow_pulses_four.log").read_text()) == 1.11
    with pytest.raises(FlowError, match="not annotated"):
        first_edge_delay("first_edge_ns = -1.0000\n")
    with pytest.raises(FlowError, match="no single"):
        first_edge_delay("conversions = 8\n")


# SDF for Icarus

def test_sdf_keeps_cell_delays_only():
    text = icarus_sdf((CASES / "flow_cells.sdf").read_text())
    assert "TIMINGCHECK" not in text and "INTERCONNECT" not in text and "VOLTAGE" not in text
    assert "(INSTANCE pointer_0__bit_c_passed__DFF_NN0_)" in text
    assert "(IOPATH CLK Q (0.2909:0.2954:0.2998) (0.2890:0.2925:0.2961))" in text
    assert text.count("(CELLTYPE") == 2


def test_non_sdf_fails():
    with pytest.raises(FlowError, match="not an SDF"):
        icarus_sdf("(DESIGN sar_control)\n")
