#!/usr/bin/env python3
"""Energy per conversion of four-step and forced one-step mode over the same eight levels.

Both modes run as two ngspice processes side by side on the transistors, and the control
logic goes through the OpenROAD flow beside them. The count for the saving is vref, the vddd
transistors and every instance of the control netlist on vddd with its leakage. The logic's
part is a Liberty estimate from benches/logic_power.py on the routed netlist and its
parasitics, with the bit-cycle timing measured in the four-step run.
"""
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from midstep.measure import MeasureError, edges, energy_per_period, read_wrdata  # noqa: E402
from midstep.spice_text import staircase_deck  # noqa: E402

PERIOD = 8e-6
FIRST_SAMPLE = 1e-6
# supplies ramp from 0 V in benches/adc_frame.spice
SUPPLY_RAMP = 0.2e-6
# a settling conversion at mid-scale, then the staircase codes
CODES = [512, 64, 192, 320, 448, 576, 704, 832, 960]
MEASURED = len(CODES) - 1
# the analog blocks' input inverter and its wire on every logic output
LOGIC_LOAD_FF = 5.0
SOURCES = ["vvref", "vvddd", "vvdda"]
WAVES = [f"i({source})" for source in SOURCES] + ["v(vref_s)", "v(vddd_s)", "v(vdda_s)",
                                                 "v(xadc.ready)", "v(xadc.quarter)"]
NAMES = ["i_vref", "i_vddd", "i_vdda", "v_vref", "v_vddd", "v_vdda", "ready", "quarter"]


def deck(mode, header, netlist, top, vref):
    return staircase_deck(f"midstep-sar energy, {mode}-step mode", header, netlist, top, vref,
                          mode == "one", CODES, (FIRST_SAMPLE, PERIOD, SUPPLY_RAMP), "2n", WAVES,
                          f"energy_{mode}.dat")


def simulate(folder, vref):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    top = folder / "midstep_sar.spice"
    top.write_text((ROOT / "ip" / "midstep_sar.spice").read_text().replace("$ROOT", str(ROOT)))
    runs = {}
    for mode in ("four", "one"):
        path = folder / f"energy_{mode}.sp"
        path.write_text(deck(mode, header, netlist, top, vref))
        log = open(folder / f"energy_{mode}.log", "w")
        runs[mode] = (subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT), log)
    for mode, (process, log) in runs.items():
        status = process.wait()
        log.close()
        text = (folder / f"energy_{mode}.log").read_text()
        if status != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
            raise MeasureError(f"ngspice failed in {mode}-step mode, see {folder}/energy_{mode}.log")
    return {mode: read_wrdata(folder / f"energy_{mode}.dat", NAMES) for mode in runs}


def supply_energies(columns):
    start = FIRST_SAMPLE + PERIOD
    return {
        supply: energy_per_period(columns["time"], columns[f"v_{supply}"], columns[f"i_{supply}"],
                                  start, PERIOD, MEASURED) * 1e12
        for supply in ("vref", "vddd", "vdda")
    }


def bit_cycle(columns, vdd):
    """Mean ready high and low times and the quarter delay of the measured conversions, in ns."""
    time = columns["time"]
    start = FIRST_SAMPLE + PERIOD
    rise = edges(time, columns["ready"], vdd / 2, rising=True)
    fall = edges(time, columns["ready"], vdd / 2, rising=False)
    quarter = edges(time, columns["quarter"], vdd / 2, rising=True)
    rise, fall, quarter = rise[rise > start], fall[fall > start], quarter[quarter > start]
    high = [f[0] - r for r in rise if (f := fall[fall > r]).size]
    low = [r[0] - f for f in fall if (r := rise[rise > f]).size and r[0] - f < 1e-6]
    lag = [q[0] - r for r in rise if (q := quarter[quarter > r]).size]
    if not (high and low and lag):
        raise MeasureError("no complete bit cycle in the four-step run")
    return np.mean(high) * 1e9, np.mean(low) * 1e9, np.mean(lag) * 1e9


def start_flow(folder):
    """The flow on one thread in its own folder, so that it runs beside the two ngspice runs."""
    work = folder / "flow"
    work.mkdir(parents=True, exist_ok=True)
    log = open(work / "flow_bench.log", "w")
    process = subprocess.Popen([sys.executable, str(ROOT / "benches" / "flow.py"), "--work",
                                str(work), "--route-only", "--cores", "1"],
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log, work


def routed_netlist(flow):
    process, log, work = flow
    status = process.wait()
    log.close()
    text = (work / "flow_bench.log").read_text()
    if status != 0:
        raise MeasureError(f"the flow failed: {text.strip()[-300:]}")
    print(text, end="")
    results = work / "results" / "ihp-sg13g2" / "sar_control" / "base"
    return results / "6_final.v", results / "6_final.spef"


def logic_energies(folder, timing, netlist, spef):
    high, low, lag = timing
    command = [sys.executable, str(ROOT / "benches" / "logic_power.py"), "four", "one",
               "--codes", *map(str, CODES[1:]), "--ready-high", f"{high:.2f}",
               "--ready-low", f"{low:.2f}", "--quarter", f"{lag:.2f}",
               "--load-ff", str(LOGIC_LOAD_FF), "--netlist", str(netlist), "--spef", str(spef),
               "--work", str(folder / "logic")]
    result = subprocess.run(command, capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode != 0:
        raise MeasureError(f"logic_power failed: {result.stderr.strip()}")
    figures = dict(re.findall(r"^(\w+) = ([-+.\de]+)$", result.stdout, re.MULTILINE))
    try:
        return {mode: {part: float(figures[f"logic_{part}_{mode}_pj"])
                       for part in ("sequencer", "register", "leakage")}
                for mode in ("four", "one")}
    except KeyError as error:
        raise MeasureError(f"logic_power printed no {error}") from None


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    flow = start_flow(folder)
    try:
        runs = simulate(folder, vref)
    except BaseException:
        flow[0].kill()
        raise
    netlist, spef = routed_netlist(flow)
    timing = bit_cycle(runs["four"], vdd)
    print(f"ready_high_ns = {timing[0]:.4g}")
    print(f"ready_low_ns = {timing[1]:.4g}")
    print(f"quarter_lag_ns = {timing[2]:.4g}")
    logic = logic_energies(folder, timing, netlist, spef)

    # the sequencers' supply is the whole vddd rail, so every instance of the control netlist counts
    counted = {}
    for mode in ("four", "one"):
        supplies = supply_energies(runs[mode])
        for supply, value in supplies.items():
            print(f"{supply}_{mode}_pj = {value:.4g}")
        control = sum(logic[mode].values())
        print(f"logic_{mode}_pj = {control:.4g}")
        counted[mode] = supplies["vref"] + supplies["vddd"] + control
        print(f"counted_{mode}_pj = {counted[mode]:.4g}")
        if mode == "four":
            total = sum(supplies.values()) + control
            print(f"total_four_pj = {total:.4g}")
    print(f"saving_pct = {100 * (1 - counted['four'] / counted['one']):.4g}")
    print(f"power_uw = {total * 1e-12 / PERIOD * 1e6:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"energy: {error}")
