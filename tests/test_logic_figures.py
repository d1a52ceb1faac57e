import subprocess
import sys
from pathlib import Path

import pytest

from midstep.logic_figures import (FigureError, read_figures, read_loop_figures,
                                   read_reset_figures, require_checked)

OUTPUT = """\
timing: delay 93.00 ns, decision 15.00 ns, reset 1.00 ns
error: 6427.300 ns, plate 4 side p: 6 way changes against 6 expected, or out of order or time
  half at 6427.300 ns
conversions = 662
code_checks = 1324
failures = 3
- loop_testbench.sv:616: Verilog $finish
"""

LOOP_OUTPUT = """\
timing: delay 93.00 ns, decision 15.00 ns, reset 1.00 ns
conversions = 838
code_checks = 1676
sequence_checks = 16520
step_checks = 46675
state_checks = 361120
restore_checks = 5920
control_checks = 5030
stray_checks = 64
runt_checks = 3168
residual_checks = 24
failures = 0
"""

RESET_OUTPUT = """\
reset_cases = 128
reset_output_checks = 20736
unknown_outputs = 0
"""


def test_reads_each_figure():
    figures = read_figures(OUTPUT, ["failures", "conversions", "code_checks"])
    assert figures == {"failures": 3, "conversions": 662, "code_checks": 1324}


def test_other_lines_and_names_are_ignored():
    assert read_figures(OUTPUT, ["failures"]) == {"failures": 3}


def test_missing_figure_fails():
    with pytest.raises(FigureError, match="unknown_outputs"):
        read_figures(OUTPUT, ["failures", "unknown_outputs"])


def test_empty_output_fails():
    with pytest.raises(FigureError):
        read_figures("", ["failures"])


def test_no_names_fails():
    with pytest.raises(FigureError):
        read_figures(OUTPUT, [])


@pytest.mark.parametrize("value", ["", "x", "-1", "1.5", "0 0", "nan"])
def test_garbled_figure_fails(value):
    with pytest.raises(FigureError, match="unreadable"):
        read_figures(f"failures = {value}\n", ["failures"])


def test_figure_printed_twice_fails():
    with pytest.raises(FigureError, match="more than once"):
        read_figures("failures = 0\nfailures = 0\n", ["failures"])


def test_truncated_output_fails():
    truncated = OUTPUT[: OUTPUT.index("failures")]
    with pytest.raises(FigureError, match="failures"):
        read_figures(truncated, ["failures", "conversions"])


def test_zero_count_fails_in_either_order():
    with pytest.raises(FigureError, match="code_checks"):
        require_checked({"conversions": 662, "code_checks": 0}, ["conversions", "code_checks"])
    with pytest.raises(FigureError, match="conversions"):
        require_checked({"conversions": 0, "code_checks": 1324}, ["conversions", "code_checks"])
    require_checked({"conversions": 662, "code_checks": 1324}, ["conversions", "code_checks"])


def test_absent_count_fails():
    with pytest.raises(FigureError, match="state_checks"):
        require_checked({"conversions": 662}, ["conversions", "state_checks"])


def test_bench_fails_without_its_tools(tmp_path):
    bench = Path(__file__).resolve().parent.parent / "benches" / "logic_bench.py"
    result = subprocess.run([sys.executable, str(bench)], capture_output=True, text=True,
                            env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "missing tool" in result.stderr
    assert "failures =" not in result.stdout


def loop_output_with(name, replacement):
    """LOOP_OUTPUT with the line of NAME replaced, or left out for None."""
    lines = []
    for line in LOOP_OUTPUT.splitlines():
        if line.startswith(f"{name} ="):
            if replacement is None:
                continue
            line = replacement
        lines.append(line)
    return "\n".join(lines)


def test_loop_run_reads_every_count():
    figures = read_loop_figures(LOOP_OUTPUT)
    assert figures["stray_checks"] == 64
    assert figures["runt_checks"] == 3168
    assert figures["residual_checks"] == 24
    assert figures["failures"] == 0


@pytest.mark.parametrize("name", ["stray_checks", "runt_checks", "residual_checks", "failures"])
def test_loop_run_missing_count_fails(name):
    with pytest.raises(FigureError, match=name):
        read_loop_figures(loop_output_with(name, None))


@pytest.mark.parametrize("name", ["stray_checks", "runt_checks"])
@pytest.mark.parametrize("value", ["", "x", "-4", "6.5", "64 64"])
def test_loop_run_garbled_count_fails(name, value):
    with pytest.raises(FigureError, match="unreadable"):
        read_loop_figures(loop_output_with(name, f"{name} = {value}"))


@pytest.mark.parametrize("name", ["stray_checks", "runt_checks", "residual_checks"])
def test_loop_run_zero_count_fails(name):
    with pytest.raises(FigureError, match=f"nothing checked: {name}"):
        read_loop_figures(loop_output_with(name, f"{name} = 0"))


def test_reset_run_reads_and_requires_its_counts():
    assert read_reset_figures(RESET_OUTPUT)["unknown_outputs"] == 0
    with pytest.raises(FigureError, match="reset_cases"):
        read_reset_figures(RESET_OUTPUT.replace("reset_cases = 128", "reset_cases = 0"))
    with pytest.raises(FigureError, match="unknown_outputs"):
        read_reset_figures(RESET_OUTPUT.replace("unknown_outputs = 0\n", ""))
