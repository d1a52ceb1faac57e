#!/usr/bin/env python3
"""sar_control through the stock OpenROAD flow, its slack at slow and fast, and a gate-level
run of the routed netlist with annotated delays that counts the pulses on every way enable."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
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
READY_HIGH_NS = 78.6
READY_LOW_NS = 83.8
QUARTER_NS = 37.9
OUTP_LEAD_NS = {"slow": 0.43, "fast": 0.21}

# order of the testbench's watched vector, from bit 0 up
WATCHED = ([f"low_n_n[{c}]" for c in range(9)] + [f"low_n_p[{c}]" for c in range(9)]
           + [f"{way}_{side}[{c}]" for way in ("q1_n", "half", "q3") for side in "np"
              for c in range(4, 9)]
           + [f"ref_n[{c}]" for c in range(9)] + [f"ref_p[{c}]" for c in range(9)]
           + ["ref_d_n", "ref_d_p", "restore"])


class FlowError(Exception):
    pass


def run(command, work, log, env=None):
    result = subprocess.run(command, cwd=work, capture_output=True, text=True,
                            env={**os.environ, **(env or {})})
    (Path(work) / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {Path(work) / log}")
    return result.stdout


# flow reports

def route_violations(drc_report, route_log):
    """Violations left by the detailed router, as its log and DRC report give them, and
    the nets that its last antenna check found."""
    for path in (drc_report, route_log):
        if not Path(path).exists():
            raise FlowError(f"missing report {path}")
    log = Path(route_log).read_text()
    router = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.MULTILINE)
    antenna = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", log, re.MULTILINE)
    if not router or not antenna or "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError(f"no finished routing with violation counts in {route_log}")
    drc = Path(drc_report).read_text()
    listed = len(re.findall(r"^\s*violation type:", drc, re.MULTILINE))
    if drc.strip() and not listed:
        raise FlowError(f"unreadable DRC report {drc_report}")
    return max(int(router[-1]), listed) + int(antenna[-1])


def worst_slack(output, check):
    values = re.findall(rf"^worst slack {check} (\S+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one worst {check} slack, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"unparsed {check} slack {values[0]!r}") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FlowError(f"{check} slack {values[0]} means no constrained path")
    return value


def check_setup(output):
    """check_setup -verbose prints nothing for a fully constrained design."""
    problems = [line for line in output.splitlines()
                if re.match(r"^(Warning: There (is|are) \d+|\s*(unconstrained|unclocked))", line)]
    if problems:
        raise FlowError("constraints leave items unchecked: " + "; ".join(problems[:3]))


def cell_summary(report):
    """Instances other than fillers, and the design area, from the flow's final report."""
    text = Path(report).read_text() if Path(report).exists() else ""
    area = re.findall(r"^Design area ([\d.]+) um\^2 \d+% utilization\.$", text, re.MULTILINE)
    total = re.findall(r"^\s+Total\s+(\d+)\s+[\d.]+$", text, re.MULTILINE)
    fill = re.findall(r"^\s+Fill cell\s+(\d+)\s+[\d.]+$", text, re.MULTILINE)
    if len(area) != 1 or len(total) != 1 or len(fill) > 1:
        raise FlowError(f"no single cell report and design area in {report}")
    return int(total[0]) - int(fill[0] if fill else 0), float(area[0])


# gate-level copies for Icarus

def plain_name(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def icarus_netlist(text):
    """The routed netlist with every escaped identifier made plain.

    Icarus splits an SDF instance name at its dots even when they are escaped, so the
    hierarchical names that the flat flow keeps lose their annotation.
    """
    names = set(re.findall(r"\\(\S+)\s", text))
    plain = {plain_name(name) for name in names}
    if len(plain) != len(names):
        raise FlowError("two escaped names map to one plain name")
    return re.sub(r"\\(\S+)(\s)", lambda match: plain_name(match.group(1)) + match.group(2), text)


def icarus_sdf(text):
    """The SDF without what Icarus can't read: header triples, the top cell's wires and
    timing checks (OpenSTA judges those)."""
    if not text.startswith("(DELAYFILE") or "(CELL" not in text:
        raise FlowError("not an SDF file")
    text = re.sub(r"^ \((VOLTAGE|PROCESS|TEMPERATURE) [^\n]*\n", "", text, flags=re.MULTILINE)
    head, *cells = text.split("\n (CELL\n")
    top = [cell for cell in cells if "(INSTANCE)" in cell]
    if len(top) > 1:
        raise FlowError("more than one top cell in the SDF")
    cells = [cell for cell in cells if "(INSTANCE)" not in cell]
    text = head + "".join("\n (CELL\n" + cell for cell in cells)
    text = re.sub(r"\n  \(TIMINGCHECK\n.*?\n  \)(?=\n)", "", text, flags=re.DOTALL)
    text = re.sub(r"\(INSTANCE ([^)]+)\)",
                  lambda match: f"(INSTANCE {plain_name(match.group(1).replace(chr(92), ''))})",
                  text)
    if "IOPATH" not in text:
        raise FlowError("SDF holds no cell delay")
    return text


def icarus_models(text):
    """The kit's cell models without their ifnone edge paths, which Icarus rejects."""
    lines = text.split("\n")
    kept = []
    skip = False
    for line in lines:
        if skip:
            skip = False
        elif line.strip() == "ifnone":
            skip = True
        else:
            kept.append(line)
    return "\n".join(kept)


# pulse counts

def expected_edges(code, mode):
    """Edges of every watched output in each window of one conversion.

    Window 0 runs from hold rising to the first decision, window d from decision d to the
    next. Every edge not listed is an error.
    """
    edges = {(0, f"ref_{side}[{c}]"): 1 for side in "pn" for c in range(9)}
    edges[(0, "ref_d_p")] = edges[(0, "ref_d_n")] = 1
    for decision in range(1, 11):
        capacitor = 9 - decision
        outp = 1 - ((code >> (10 - decision)) & 1)
        side = "p" if outp else "n"
        if capacitor >= 0:
            edges[(decision, f"ref_{side}[{capacitor}]")] = 1
            edges[(decision, f"low_n_{side}[{capacitor}]")] = 1
            if capacitor >= 4 and mode == "four":
                for way in ("q3", "half", "q1_n"):
                    edges[(decision, f"{way}_{side}[{capacitor}]")] = 2
        if mode == "four" and decision <= 6:
            edges[(decision, "restore")] = 2
    return edges


def count_pulses(output, codes, mode):
    """Extra and missing pulses in the testbench's edge counts, each edge pair a pulse."""
    observed = {}
    windows = set()
    finished = None
    for line in output.splitlines():
        if match := re.fullmatch(r"edges (\d+) (\d+) (\d+) (\d+)", line):
            conversion, window, index, count = map(int, match.groups())
            if index >= len(WATCHED) or conversion >= len(codes) or window > 10:
                raise FlowError(f"edge count out of range: {line}")
            observed[(conversion, window, WATCHED[index])] = count
        elif match := re.fullmatch(r"window (\d+) (\d+)", line):
            windows.add(tuple(map(int, match.groups())))
        elif match := re.fullmatch(r"conversions = (\d+)", line):
            finished = int(match.group(1))
        elif line.startswith(("error", "ERROR", "SDF ERROR")):
            raise FlowError(f"gate-level run: {line}")
    if finished != len(codes):
        raise FlowError(f"gate-level run finished {finished} of {len(codes)} conversions")
    missing_windows = {(c, w) for c in range(len(codes)) for w in range(11)} - windows
    if missing_windows:
        raise FlowError(f"no edge counts for windows {sorted(missing_windows)[:3]}")

    extra = missing = 0
    for conversion, code in enumerate(codes):
        expected = expected_edges(code, mode)
        for window in range(11):
            for name in WATCHED:
                difference = (observed.get((conversion, window, name), 0)
                              - expected.get((window, name), 0))
                if difference > 0:
                    extra += math.ceil(difference / 2)
                elif difference < 0:
                    missing += math.ceil(-difference / 2)
    return extra, missing


# steps

def run_flow(work):
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/nonexistent"))
    if not (flow_home / "Makefile").exists():
        raise FlowError(f"no ORFS flow at FLOW_HOME={flow_home}")
    env = {"SAR_SOURCE": str(SOURCE), "SAR_SDC": str(HELPERS / "sar_control.sdc"),
           "SAR_FLOW_DIR": str(HELPERS)}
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
        counts[mode] = count_pulses(output, CODES, mode)
    return counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR or build/flow)")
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

    seconds = run_flow(work)
    results = work / "results" / PLATFORM / "sar_control" / "base"
    reports = work / "reports" / PLATFORM / "sar_control" / "base"
    logs = work / "logs" / PLATFORM / "sar_control" / "base"
    violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
    cells, area = cell_summary(logs / "6_report.log")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {timing(work, results, kit, 'slow', 'max'):.4f}")
    print(f"hold_slack_ns = {timing(work, results, kit, 'fast', 'min'):.4f}")
    print(f"cells = {cells}")
    print(f"area_um2 = {area:.0f}")
    print(f"flow_minutes = {seconds / 60:.2f}")

    errors = 0
    for corner in ("slow", "fast"):
        for mode, (extra, lost) in gate_level(work, results, models, corner).items():
            print(f"extra_pulses_{corner}_{mode} = {extra}")
            print(f"missing_pulses_{corner}_{mode} = {lost}")
            errors += extra + lost
    print(f"pulse_errors = {errors}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        sys.exit(f"flow: {error}")
