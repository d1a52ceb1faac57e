#!/usr/bin/env python3
"""Energy per conversion of sar_control from the typical Liberty, synthesised here or routed."""
import argparse
import functools
import math
import os
import re
import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from midstep.gate_power import (GROUPS, PowerError, instances, ports, power_rows,  # noqa: E402
                                shares, split)
from midstep.tool_run import run_logged  # noqa: E402

HELPERS = ROOT / "benches" / "logic_power"
SOURCE = ROOT / "rtl" / "sar_control.sv"
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
PERIOD_NS = 8000.0
LEVELS = [-0.875, -0.625, -0.375, -0.125, 0.125, 0.375, 0.625, 0.875]


class BenchError(Exception):
    pass


run = functools.partial(run_logged, error=BenchError)


def level_to_code(level):
    # differential input in units of vref, offset-binary code
    return min(1023, max(0, math.floor((level + 1.0) * 512)))


def synthesise(work, liberty):
    netlist = work / "sar_control_gates.v"
    netlist.unlink(missing_ok=True)
    run(["yosys", "-q", "-l", "yosys.log", "-c", str(HELPERS / "synth.tcl")], work, "yosys.out",
        {"SOURCE": str(SOURCE), "LIBERTY": str(liberty), "NETLIST": str(netlist)})
    if not netlist.exists():
        raise BenchError("yosys wrote no netlist")
    return netlist


def simulate(work, netlist, models, mode, codes, args):
    (work / f"codes_{mode}.hex").write_text("".join(f"{code:03x}\n" for code in codes))
    binary = work / "testbench.vvp"
    if not binary.exists():
        run(["iverilog", "-g2012", "-gno-specify", "-o", str(binary), str(HELPERS / "testbench.v"),
             str(netlist), str(models / "sg13g2_stdcell.v"), str(models / "sg13g2_udp.v")],
            work, "iverilog.log")
    vcd = work / f"conversion_{mode}.vcd"
    output = run(["vvp", "-n", str(binary), f"+codes=codes_{mode}.hex", f"+count={len(codes)}",
                  f"+vcd={vcd.name}", f"+one_step={int(mode == 'one')}",
                  f"+ready_high={args.ready_high}", f"+ready_low={args.ready_low}",
                  f"+quarter={args.quarter}"], work, f"vvp_{mode}.log")
    if f"conversions = {len(codes)}" not in output:
        raise BenchError(f"gate-level run did not finish, see {work / f'vvp_{mode}.log'}")
    return vcd


def report_power(work, netlist, liberty, vcd, mode, load_ff, spef=None):
    report = work / f"power_{mode}.json"
    report.unlink(missing_ok=True)
    output = run(["sta", "-no_init", "-no_splash", "-exit", str(HELPERS / "power.tcl")], work,
                 f"sta_{mode}.log",
                 {"LIBERTY": str(liberty), "NETLIST": str(netlist), "VCD": str(vcd),
                  "REPORT": str(report), "PERIOD": str(PERIOD_NS), "LOAD": str(load_ff * 1e-3),
                  "SPEF": str(spef or "")})
    annotated = re.search(r"Annotated (\d+) pin activities", output)
    if not annotated or int(annotated.group(1)) == 0 or not report.exists():
        raise BenchError(f"OpenSTA annotated no activity, see {work / f'sta_{mode}.log'}")
    if spef and not re.search(r"^parasitics read$", output, re.MULTILINE):
        raise BenchError(f"OpenSTA read no parasitics, see {work / f'sta_{mode}.log'}")
    try:
        text = Path(netlist).read_text()
        cells = instances(text)
        inputs, outputs = ports(text)
        rows = power_rows(report.read_text())
        return (shares(rows, cells, PERIOD_NS),
                split(rows, cells, inputs, outputs, PERIOD_NS))
    except PowerError as error:
        raise BenchError(f"{error} ({report})") from None


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("modes", nargs="*", help="four, one or both (default)")
    inputs = parser.add_mutually_exclusive_group()
    inputs.add_argument("--levels", type=float, nargs="+", default=LEVELS,
                        help="differential input levels in units of vref")
    inputs.add_argument("--codes", type=int, nargs="+", help="output codes, 0 to 1023")
    parser.add_argument("--ready-high", type=float, default=100.0, help="ns")
    parser.add_argument("--ready-low", type=float, default=100.0, help="ns")
    parser.add_argument("--quarter", type=float, default=50.0, help="quarter delay behind ready, ns")
    parser.add_argument("--load-ff", type=float, default=0.0, help="load on every output, fF")
    parser.add_argument("--netlist", type=Path, help="gate netlist to take in place of synthesis")
    parser.add_argument("--spef", type=Path, help="parasitics of that netlist")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "logic_power")
    args = parser.parse_args()

    modes = args.modes or ["four", "one"]
    if any(mode not in ("four", "one") for mode in modes):
        parser.error("modes are four and one")
    codes = args.codes if args.codes else [level_to_code(level) for level in args.levels]
    if not codes or len(codes) > 256 or any(not 0 <= code <= 1023 for code in codes):
        parser.error("between 1 and 256 codes, each from 0 to 1023")
    if min(args.ready_high, args.ready_low) <= 2.0 or not 0.0 < args.quarter < min(args.ready_high, args.ready_low):
        parser.error("ready times must exceed 2 ns and the quarter delay must be shorter than both")
    if args.spef and not args.netlist:
        parser.error("--spef goes with --netlist")
    cycle = args.ready_high + args.ready_low
    if 10 * cycle + 200.0 > PERIOD_NS - 1500.0:
        parser.error(f"ten bit cycles of {cycle} ns do not fit in the sample period")

    missing = [tool for tool in ("yosys", "iverilog", "vvp", "sta") if not shutil.which(tool)]
    if missing:
        raise BenchError(f"missing tool: {', '.join(missing)}")
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
    liberty, models = kit / LIBERTY, kit / CELL_MODELS
    if not liberty.exists() or not models.is_dir():
        raise BenchError(f"standard-cell views not found under PDK_ROOT={kit}")

    args.work = args.work.resolve()
    args.work.mkdir(parents=True, exist_ok=True)
    (args.work / "testbench.vvp").unlink(missing_ok=True)
    if args.netlist:
        netlist = args.netlist.resolve()
        for path in (netlist, args.spef):
            if path and not path.is_file():
                raise BenchError(f"missing {path}")
    else:
        netlist = synthesise(args.work, liberty)
    for mode in modes:
        vcd = simulate(args.work, netlist, models, mode, codes, args)
        (sequencer, register, leakage), groups = report_power(
            args.work, netlist, liberty, vcd, mode, args.load_ff, args.spef and args.spef.resolve())
        print(f"logic_sequencer_{mode}_pj = {sequencer:.4f}")
        print(f"logic_register_{mode}_pj = {register:.4f}")
        print(f"logic_leakage_{mode}_pj = {leakage:.4f}")
        for group in GROUPS:
            print(f"logic_split_{group}_{mode}_pj = {groups[group]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"logic_power: {error}")
