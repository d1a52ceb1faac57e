#!/usr/bin/env python3
"""Self-checking bench of sar_control in Verilator, and its reset test in Icarus.

Builds both from source in $SIGNOFF_DIR (or build/logic_bench) and prints failures and
unknown_outputs with the counts of what was checked.
"""
import functools
import os
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from midstep.logic_figures import (LOOP_COUNTS, FigureError, read_loop_figures,  # noqa: E402
                                   read_reset_figures)
from midstep.tool_run import run_logged  # noqa: E402

BENCH = ROOT / "benches" / "logic"
DESIGN = ROOT / "rtl" / "sar_control.sv"
TOOLS = ["verilator", "make", "g++", "iverilog", "vvp"]

# delay line D, comparator decision and comparator reset in ns, with the fixed seed of the random
# inputs; typ is rounded from the loop bench at typ (delay 93.4 ns, decision 15.3 ns, reset 1.1 ns)
TIMINGS = [
    ("short", 40.0, 5.0, 0.5, 123456789),
    ("typ", 93.0, 15.0, 1.0, 362436069),
    ("long", 160.0, 30.0, 2.0, 521288629),
]
RANDOM_INPUTS = 200

# both ends and mid-scale, four inputs at each of 31 transitions and the random ones, then eight
# codes with a stray ready pulse at each outp level, three codes with an early and a late ready
# dip, a quarter dip and a ready runt at each outp level at six decisions, and four codes with
# the residual hazard of a stray ready as quarter falls, in two modes
CONVERSIONS = 2 * (7 + 4 * 31 + RANDOM_INPUTS + 8 * 2 + 3 * 6 * (1 + 1 + 1 + 2) + 4)


class BenchError(Exception):
    pass


run = functools.partial(run_logged, error=BenchError)


def build_loop(work):
    binary = work / "loop_obj" / "loop_testbench"
    shutil.rmtree(work / "loop_obj", ignore_errors=True)

    # every delay of the loop model is checked non-zero at run time, and loops are left rolled
    # because unrolling the checks over both arrays tripled the build time
    run(["verilator", "--binary", "--timing", "--no-sched-zero-delay", "--unroll-count", "1",
         "--top-module", "loop_testbench", "--Mdir", "loop_obj", "-o", "loop_testbench",
         BENCH / "loop_testbench.sv", DESIGN], work, "verilator.log")
    if not binary.exists():
        raise BenchError(f"verilator wrote no binary, see {work / 'verilator.log'}")
    return binary


def build_reset(work):
    binary = work / "reset_testbench.vvp"
    binary.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-o", binary, BENCH / "reset_testbench.v", DESIGN], work,
        "iverilog.log")
    if not binary.exists():
        raise BenchError(f"iverilog wrote no binary, see {work / 'iverilog.log'}")
    return binary


def main():
    missing = [tool for tool in TOOLS if not shutil.which(tool)]
    if missing:
        raise BenchError(f"missing tool: {', '.join(missing)}")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    work.mkdir(parents=True, exist_ok=True)

    loop = build_loop(work)
    reset = build_reset(work)

    totals = dict.fromkeys(["failures"] + LOOP_COUNTS, 0)
    start = time.monotonic()
    for name, delay, decision, reset_time, seed in TIMINGS:
        output = run([loop, f"+delay={delay}", f"+decision={decision}", f"+reset={reset_time}",
                      f"+seed={seed}", f"+random={RANDOM_INPUTS}"], work, f"loop_{name}.log")
        figures = read_loop_figures(output)
        if figures["conversions"] != CONVERSIONS:
            raise BenchError(f"{figures['conversions']} conversions at {name} timing, "
                             f"expected {CONVERSIONS}")
        print(f"loop at {name} timing (delay {delay} ns, decision {decision} ns, reset "
              f"{reset_time} ns): {figures['failures']} failures in {figures['conversions']} "
              f"conversions, {figures['stray_checks']} stray, {figures['runt_checks']} runt and "
              f"{figures['residual_checks']} residual hazard checks, run in {time.monotonic() - start:.1f} s")
        start = time.monotonic()
        for key in totals:
            totals[key] += figures[key]

    output = run(["vvp", "-n", reset], work, "reset.log")
    reset_figures = read_reset_figures(output)

    for key, value in {**totals, **reset_figures}.items():
        print(f"{key} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, FigureError) as error:
        sys.exit(f"logic_bench: {error}")
