#!/usr/bin/env python3
"""How far the nodes of each block of the whole ADC go above their supply or below vss.

The record is read from the end of the first tracking phase, so that the supply ramp and the conversion
that the logic runs from power-up, before its first sample, are left out.

Usage: post_rails.py DATA   (reads $SIGNOFF_DIR/DATA, a wrdata of every node, and $SIGNOFF_DIR/run.sp)
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from midstep.measure import MeasureError, edges  # noqa: E402
from midstep.stress import mosfets, nodes_of, rail_excursions, read_netlist, read_table, under  # noqa: E402

# end of the first tracking phase of benches/adc_frame.spice
START = 2.5e-6

# block, instances, supply of its transistors, nodes left to other figures
# the boost buses belong to the sampling switch, whose device voltages the sampling bench gives
BLOCKS = [
    ("comparator", ["xadc.xcomp"], "vdda", []),
    ("ready_detector", ["xadc.xready"], "vdda", []),
    ("delay_line", ["xadc.xdelay"], "vdda", []),
    ("bottom_switches", ["xadc.xdac?.xsw*"], "vddd", ["xadc.boostp", "xadc.boostn"]),
]


def main(data):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    devices = mosfets(read_netlist(folder / "run.sp", title=True))
    time, voltages = read_table(folder / data)
    kept = time >= START
    if kept.sum() < 2 or time[0] > START:
        raise MeasureError(f"{data} does not cover {START} s onwards")
    time, voltages = time[kept], {node: values[kept] for node, values in voltages.items()}
    hold_timing(time, voltages)
    for block, instances, supply, others in BLOCKS:
        nodes = [node for node in nodes_of(under(devices, instances)) if node != supply and node not in others]
        excursions = rail_excursions(nodes, time, voltages, supply)
        above = max(excursions, key=lambda node: excursions[node][0])
        below = max(excursions, key=lambda node: excursions[node][2])
        print(f"{block}_above_supply_mv = {excursions[above][0] * 1e3:.4g}")
        print(f"{block}_below_vss_mv = {excursions[below][2] * 1e3:.4g}")
        print(f"{block}: {len(nodes)} nodes, highest above {supply} {above} "
              f"(peak {excursions[above][1] * 1e3:.4g} mV), lowest {below} (peak {excursions[below][3] * 1e3:.4g} mV)")


def hold_timing(time, voltages):
    """Delays from sample falling to both boost buses below 0.1 V and to hold rising, in ns.

    The first sampling edge after START is taken, at half of vdda on sample and hold.
    """
    for node in ("sample", "vdda", "xadc.hold", "xadc.boostp", "xadc.boostn"):
        if node not in voltages:
            raise MeasureError(f"node {node} is not in the record")
    half = voltages["vdda"][0] / 2
    falls = edges(time, voltages["sample"], half, rising=False)
    if falls.size == 0:
        raise MeasureError("sample does not fall in the record")
    start = falls[0]
    holds = edges(time, voltages["xadc.hold"], half)
    holds = holds[holds > start]
    if holds.size == 0:
        raise MeasureError("hold does not rise after sample falls")
    buses = []
    for node in ("xadc.boostp", "xadc.boostn"):
        low = edges(time, voltages[node], 0.1, rising=False)
        low = low[low > start]
        if low.size == 0:
            raise MeasureError(f"{node} does not fall below 0.1 V after sample falls")
        buses.append(low[0])
    print(f"boost_low_after_sample_ns = {(max(buses) - start) * 1e9:.4g}")
    print(f"hold_after_sample_ns = {(holds[0] - start) * 1e9:.4g}")
    print(f"hold_after_boost_ns = {(holds[0] - max(buses)) * 1e9:.4g}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    try:
        main(sys.argv[1])
    except MeasureError as error:
        sys.exit(f"post_rails: {error}")
