#!/usr/bin/env python3
"""sar_control through the stock OpenROAD flow, its slack at slow and fast, and a gate-level
run of the routed netlist with annotated delays that counts the pulses on every way enable
and on restore."""
import argparse
import functools
import os
import re
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from midstep.flow_reports import (FlowError, cell_summary, check_setup, count_pulses,  # noqa: E402
                                  first_edge_delay, icarus_models, icarus_netlist, icarus_sdf,
                                  route_violations, unconnected_supplies, worst_slack)
from midstep.tool_run import run_logged  # noqa: E402

HELPERS = ROOT / "benches" / "flow"
SOURCE = ROOT / "rtl" / "sar_control.sv"
PLATFORM = "ihp-sg13g2"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
CODES = [0, 1023, 512, 511, 341, 682, 85, 938]
# loop at fast, as in the constraints, and outp's lead on ready at each corner
READY_HIGH_NS = 78.64
READY_LOW_NS = 83.73
QUARTER_NS = 37.90
OUTP_LEAD_NS = {"slow": 0.43, "fast": 0.21}


run = functools.partial(run_logged, error=FlowError)


# steps

def run_flow(work, cores=None):
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/nonexistent"))
    if not (flow_home / "Makefile").exists():
        raise FlowError(f"no ORFS flow at FLOW_HOME={flow_home}")
    env = {"SAR_SOURCE": str(SOURCE), "SAR_SDC": str(HELPERS / "sar_control.sdc"),
           "SAR_FLOW_DIR": str(HELPERS)}
    if cores:
        env["NUM_CORES"] = str(cores)
    start = time.monotonic()
    run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={HELPERS / 'config.mk'}",
         f"WORK_HOME={work}", "finish"], work, "flow.log", env)
    return time.monotonic() - start


def timing(work, results, kit, corner, check):
    output = run(["openroad", "-no_init", "-no_splash", "-exit", str(HELPERS / "timing.tcl")],
                 work, f"timing_{corner}.log",
                 {"LIBERTY": str(kit / LIBERTY[corner]), "ODB": str(results / "6_final.odb"),
                  "SDC": str(HELPERS / "sar_control.sdc"), "SPEF": str(results / "6_final.spef"),
                  "SDF": str(work / f"sar_control_{corner}.sdf"), "CHECK": check,
                  "REPORT": str(work / f"timing_{corner}.rpt")})
    check_setup(output)
    if not (work / f"sar_control_{corner}.sdf").exists():
        raise FlowError(f"OpenSTA wrote no SDF at {corner}")
    return worst_slack(output, check)


def supplies(work, results):
    output = run(["openroad", "-no_init", "-no_splash", "-exit", str(HELPERS / "supplies.tcl")],
                 work, "supplies.log", {"ODB": str(results / "6_final.odb")})
    return unconnected_supplies(output)


def gate_level(work, results, models, corner):
    (work / "codes.hex").write_text("".join(f"{code:03x}\n" for code in CODES))
    netlist = work / "sar_control_icarus.v"
    cells = work / "sg13g2_stdcell_icarus.v"
    sdf = work / f"sar_control_{corner}_icarus.sdf"
    netlist.write_text(icarus_netlist((results / "6_final.v").read_text()))
    cells.write_text(icarus_models((models / "sg13g2_stdcell.v").read_text()))
    sdf.write_text(icarus_sdf((work / f"sar_control_{corner}.sdf").read_text()))
    binary = work / "pulses.vvp"
    binary.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-gspecify", "-o", str(binary), str(HELPERS / "pulses.v"),
         str(netlist), str(cells), str(models / "sg13g2_udp.v")], work, "iverilog.log")

    counts = {}
    for mode in ("four", "one"):
        log = f"pulses_{corner}_{mode}.log"
        output = run(["vvp", "-n", str(binary), "+codes=codes.hex", f"+count={len(CODES)}",
                      f"+sdf={sdf.name}", f"+one_step={int(mode == 'one')}",
                      f"+ready_high={READY_HIGH_NS}", f"+ready_low={READY_LOW_NS}",
                      f"+quarter={QUARTER_NS}", f"+lead={OUTP_LEAD_NS[corner]}"], work, log)
        if re.search(r"SDF (ERROR|WARNING)", output):
            raise FlowError(f"SDF not annotated cleanly, see {work / log}")
        counts[mode] = count_pulses(output, CODES, mode), first_edge_delay(output)
    return counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR or build/flow)")
    parser.add_argument("--route-only", action="store_true",
                        help="stop at the routed netlist and its parasitics")
    parser.add_argument("--cores", type=int, default=1, help="threads of the flow")
    args = parser.parse_args()
    work = args.work or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = work.resolve()
    work.mkdir(parents=True, exist_ok=True)

    missing = [tool for tool in ("make", "openroad", "iverilog", "vvp") if not shutil.which(tool)]
    if missing:
        raise FlowError(f"missing tool: {', '.join(missing)}")
    pdk = Path(os.environ.get("PDK_ROOT", "/nonexistent"))
    kit = pdk / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    models = pdk / CELL_MODELS
    if not all((kit / name).exists() for name in LIBERTY.values()) or not models.is_dir():
        raise FlowError(f"standard-cell views not found under PDK_ROOT={pdk}")

    seconds = run_flow(work, args.cores)
    results = work / "results" / PLATFORM / "sar_control" / "base"
    if args.route_only:
        for name in ("6_final.v", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow wrote no {name}")
        print(f"flow_minutes = {seconds / 60:.2f}")
        return
    reports = work / "reports" / PLATFORM / "sar_control" / "base"
    logs = work / "logs" / PLATFORM / "sar_control" / "base"
    # a cell supply pin on no net fails LVS and any power-grid check of the block
    floating = supplies(work, results)
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log") + floating
    cells, area = cell_summary(logs / "6_report.log")
    print(f"unconnected_supply_pins = {floating}")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {timing(work, results, kit, 'slow', 'max'):.4f}")
    print(f"hold_slack_ns = {timing(work, results, kit, 'fast', 'min'):.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.0f}")
    print(f"flow_minutes = {seconds / 60:.2f}")

    errors = 0
    for corner in ("slow", "fast"):
        for mode, ((extra, lost), delay) in gate_level(work, results, models, corner).items():
            print(f"first_edge_{corner}_{mode}_ns = {delay:.3f}")
            print(f"extra_pulses_{corner}_{mode} = {extra}")
            print(f"missing_pulses_{corner}_{mode} = {lost}")
            errors += extra + lost
    print(f"pulse_errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
