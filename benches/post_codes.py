#!/usr/bin/env python3
"""Figures of the conversion and staircase decks from the waveforms they write.

Usage: post_codes.py conversion|staircase   (reads $SIGNOFF_DIR/BENCH.dat)
"""
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from midstep.measure import (  # noqa: E402
    MeasureError,
    bridge_events,
    code_leads,
    codes_on_edges,
    cosim_ahead,
    cosim_ahead_unexplained,
    edges,
    endpoint_errors,
    eoc_margins,
    ideal_code,
    read_wrdata,
    sample_at,
    worst_magnitude,
)

# code bits MSB first
CODE_NAMES = [f"code{bit}" for bit in reversed(range(10))]
# the logic's inputs, through the adc_bridge instance of the top level
LOGIC_INPUTS = ["rst_n", "one_step", "sample", "xadc.hold", "xadc.ready", "xadc.quarter", "xadc.outp"]
NAMES = ["sample", "eoc"] + CODE_NAMES + ["inp_s", "inn_s"] + [name for name in LOGIC_INPUTS if name != "sample"]


UNITS = {"": 1.0, "s": 1.0, "n": 1e-9, "ns": 1e-9, "p": 1e-12, "ps": 1e-12}


def bridge_delays(deck):
    """Rise and fall delay of the logic's input bridge (.model logic_in adc_bridge) in the deck, in s."""
    for line in deck.splitlines():
        if re.match(r"\s*\.model\s+logic_in\s+adc_bridge\b", line, re.I):
            delays = {}
            for key in ("rise_delay", "fall_delay"):
                found = re.search(key + r"\s*=\s*([\d.]+(?:e[-+]?\d+)?)([a-z]*)", line, re.I)
                if not found or found.group(2).lower() not in UNITS:
                    raise MeasureError(f"the logic_in bridge gives no readable {key}")
                delays[key] = float(found.group(1)) * UNITS[found.group(2).lower()]
            return delays["rise_delay"], delays["fall_delay"]
    raise MeasureError("the deck has no .model logic_in adc_bridge")


def conversions(columns, vdd, vref):
    """Sampled input, code and conversion time of every conversion that ended in an eoc edge."""
    time = columns["time"]
    threshold = vdd / 2
    bits = [columns[name] for name in CODE_NAMES]
    eoc_times, codes = codes_on_edges(time, bits, columns["eoc"], threshold)
    sample_falls = edges(time, columns["sample"], threshold, rising=False)
    results = []
    for instant, code in zip(eoc_times, codes):
        earlier = sample_falls[sample_falls < instant]
        if earlier.size == 0:
            raise MeasureError(f"eoc at {instant:.3e} s follows no sampling edge")
        sampled = earlier[-1]
        vdiff = float(sample_at(time, columns["inp_s"] - columns["inn_s"], [sampled])[0])
        results.append((vdiff, int(code), ideal_code(vdiff, vref), instant - sampled))
    if not results:
        raise MeasureError("no conversion ended")
    return results


def main(bench):
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    columns = read_wrdata(folder / f"{bench}.dat", NAMES)
    results = conversions(columns, vdd, vref)
    for index, (vdiff, code, ideal, duration) in enumerate(results, 1):
        print(f"conversion{index}_code = {code}")
        print(f"conversion{index}_ideal = {ideal}")
    print(f"conversion_us = {max(r[3] for r in results) * 1e6:.4g}")
    bits = [columns[name] for name in CODE_NAMES]
    leads = code_leads(columns["time"], bits, columns["eoc"], columns["sample"], vdd / 2)
    print(f"code_lead_ns = {leads.min() * 1e9:.4g}")

    reports = cosim_ahead((folder / "run.log").read_text())
    lead = max((logic - analog for analog, logic in reports), default=0.0)
    print(f"cosim_ahead_ns = {lead * 1e9:.4g}")
    rise_delay, fall_delay = bridge_delays((folder / "run.sp").read_text())
    events = bridge_events(columns["time"], {name: columns[name] for name in LOGIC_INPUTS}, vdd / 2,
                           rise_delay, fall_delay)
    unexplained = cosim_ahead_unexplained(reports, events)
    for analog, logic in unexplained:
        print(f"logic ahead of the analog time at no input edge of an accepted point: {analog:.6e} s to {logic:.6e} s")
    print(f"cosim_ahead_unexplained = {len(unexplained)}")

    if bench == "conversion":
        print(f"code_error_lsb = {max(abs(code - ideal) for _, code, ideal, _ in results)}")
        return

    levels = [r[0] for r in results]
    codes = [r[1] for r in results]
    if len(levels) != 8:
        raise MeasureError(f"expected eight staircase conversions, found {len(levels)}")
    errors = endpoint_errors(levels, codes)
    print(f"code_error_lsb = {abs(worst_magnitude(errors)):.4g}")
    margins = eoc_margins(columns["time"], columns["eoc"], columns["sample"], vdd / 2)
    print(f"eoc_margin_us = {margins.min() * 1e6:.4g}")


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in ("conversion", "staircase"):
        sys.exit(__doc__.strip())
    try:
        main(sys.argv[1])
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"post_codes: {error}")
