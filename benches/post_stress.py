#!/usr/bin/env python3
"""Worst voltages across the MOS devices under the named instances of a deck's run.

Usage: post_stress.py DATA INSTANCE...       reads $SIGNOFF_DIR/DATA (wrdata) and $SIGNOFF_DIR/run.sp
       post_stress.py --nodes DECK INSTANCE...  lists the nodes that the deck must write

A named instance of step_generator also gets the non-overlap of its two switch phases.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from midstep.measure import MeasureError  # noqa: E402
from midstep.phases import LINES, instance_ports, non_overlap, worst_non_overlap  # noqa: E402
from midstep.stress import device_stress, mosfets, nodes_of, read_netlist, read_table, under, worst  # noqa: E402

# printed name, quantities, words of the text line
FIGURES = [
    ("oxide", ("gate_source", "gate_drain"), "oxide voltage, max of |vgs| and |vgd|"),
    ("drain_source", ("drain_source",), "drain-source voltage"),
    ("gate_bulk", ("gate_bulk",), "gate-bulk voltage"),
    ("junction", ("junction",), "junction reverse bias"),
]


def main(arguments):
    if len(arguments) >= 3 and arguments[0] == "--nodes":
        devices = under(mosfets(read_netlist(arguments[1], title=True)), arguments[2:])
        print(" ".join(f"v({node})" for node in nodes_of(devices)))
        return

    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    statements = read_netlist(folder / "run.sp", title=True)
    devices = under(mosfets(statements), arguments[1:])
    time, voltages = read_table(folder / arguments[0])
    stress = device_stress(devices, time, voltages)
    print(f"stress_devices = {len(stress)}")
    for name, quantities, words in FIGURES:
        device, value = worst(stress, quantities)
        peak_device, peak = worst(stress, quantities, index=1)
        print(f"{name}_v = {value:.4g}")
        print(f"{name}_peak_v = {peak:.4g}")
        print(f"worst {words}: {device} held {value:.4g} V for 1 ns, {peak_device} peaks at {peak:.4g} V")

    for instance in arguments[1:]:
        if "*" in instance or "?" in instance:
            continue
        model, ports = instance_ports(statements, instance)
        if model == "step_generator":
            phases(instance.lower(), ports, time, voltages)


def phases(instance, ports, time, voltages):
    def wave(node):
        if node == "0":
            return 0 * time
        if node not in voltages:
            raise MeasureError(f"no waveform of node {node}")
        return voltages[node]

    lines = {phase: {name: (kind, wave(f"{instance}.{name}_{phase}")) for name, kind in LINES.items()}
             for phase in "ab"}
    edges = non_overlap(time, wave(ports["restore"]), wave(ports["vddd"]), wave(ports["vref"]), lines)
    gap, edge = worst_non_overlap(edges)
    print(f"non_overlap_edges = {len(edges)}")
    print(f"non_overlap_ns = {gap * 1e9:.4g}")
    print(f"smallest non-overlap of the phases: {gap * 1e9:.4g} ns at the restore edge at {edge * 1e6:.4f} us")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        sys.exit(__doc__.strip())
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        sys.exit(f"post_stress: {error}")
