#!/usr/bin/env python3
"""Draw the datasheet's figures from the folder of a sign-off run.

Usage: plot_figures.py RUN

RUN is the folder that ``signoff run signoff/midstep_sar.toml`` leaves as
build/signoff/midstep_sar, holding spec/BENCH/CORNER for the staircase, generator, energy and
model benches and spec/offset/CORNER_sample_N for the offset bench's seeds. The PNGs are written to doc/img/. Needs matplotlib.
"""
import pathlib
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import energy as energy_bench  # noqa: E402
from midstep.measure import endpoint_errors, energy_per_period, read_wrdata  # noqa: E402
from post_codes import NAMES, conversions  # noqa: E402

CORNERS = {"typ": 1.2, "slow": 1.08, "fast": 1.32}
OUT = ROOT / "doc" / "img"


def corner_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        sys.exit(f"plot_figures: no {folder}")
    return folder


def run_file(run, bench, corner, name):
    found = sorted(corner_folder(run, bench, corner).rglob(name))
    if not found:
        sys.exit(f"plot_figures: no {name} under {corner_folder(run, bench, corner)}")
    return found[0]


def read_table(path, columns):
    rows = np.loadtxt(path, comments="#", ndmin=2)
    if rows.shape[1] != columns or not rows.size:
        sys.exit(f"plot_figures: {path} is not a table of {columns} columns")
    return rows


def finish(figure, name):
    figure.tight_layout()
    figure.savefig(OUT / name)
    plt.close(figure)


def staircase(run):
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for corner, vdd in CORNERS.items():
        columns = read_wrdata(run_file(run, "staircase", corner, "staircase.dat"), NAMES)
        results = conversions(columns, vdd, 1.0)
        levels = [r[0] for r in results]
        errors = endpoint_errors(levels, [r[1] for r in results])
        pairs = sorted(zip(levels, errors))
        axis.plot([p[0] for p in pairs], [p[1] for p in pairs], "o-", label=corner,
                  markersize=9 - 2.5 * list(CORNERS).index(corner))
    axis.axhline(2, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-2, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("differential input (V)")
    axis.set_ylabel("code error from endpoint line (LSB)")
    axis.set_title("Staircase through 1 kOhm, four-step mode")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    finish(figure, "staircase.png")


def generator(run):
    line = re.compile(r"conversion (\d+): v3q (\S+) % vhalf (\S+) % v1q (\S+) %")
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for corner in CORNERS:
        text = run_file(run, "generator", corner, "run.log").read_text()
        rows = [tuple(float(v) for v in match.groups()) for match in line.finditer(text)]
        if not rows:
            sys.exit(f"plot_figures: no conversion lines in the generator run at {corner}")
        axis.semilogy([r[0] for r in rows], [max(r[1:]) for r in rows], "o-", label=corner)
    axis.axhline(1, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xticks([r[0] for r in rows])
    axis.set_xlabel("conversion from empty tanks")
    axis.set_ylabel("worst tap error (%)")
    axis.set_title("Generator levels at the end of each conversion")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    finish(figure, "generator.png")


def energy_split(run):
    text = run_file(run, "energy", "typ", "command.log").read_text()
    parts = {"vref": "vref_{mode}_pj", "vddd transistors": "vddd_{mode}_pj",
             "sequencers": "logic_sequencer_{mode}_pj", "SAR register": "logic_register_{mode}_pj",
             "logic leakage": "logic_leakage_{mode}_pj"}
    values = {}
    for mode in ("four", "one"):
        for part, name in parts.items():
            name = name.format(mode=mode)
            match = re.search(rf"\b{name}\s*=\s*([-0-9.eE+]+)", text)
            if not match:
                sys.exit(f"plot_figures: no {name} in the energy run")
            values[mode, part] = float(match.group(1))
    figure, axis = plt.subplots(figsize=(7.0, 3.0), dpi=110)
    for index, mode in enumerate(("four", "one")):
        bottom = 0.0
        for part, colour in zip(parts, ("tab:blue", "tab:orange", "tab:green", "tab:purple", "tab:gray")):
            value = values[mode, part]
            axis.barh(index, value, left=bottom, color=colour, label=part if index == 0 else None)
            bottom += value
        axis.text(bottom + 0.3, index, f"{bottom:.1f} pJ", va="center", fontsize=8)
    axis.set_xlim(0, 1.25 * max(sum(values[mode, part] for part in parts) for mode in ("four", "one")))
    axis.set_yticks([0, 1], ["four-step", "one-step"])
    axis.set_xlabel("energy per conversion counted for the saving (pJ)")
    axis.set_title("Energy per conversion at typ, eight levels")
    axis.legend(fontsize=8, loc="center left", bbox_to_anchor=(1.0, 0.5))
    finish(figure, "energy.png")


def energy_code(run):
    """vref and vddd energy of each sample period against its code, transistors and model."""
    folder = corner_folder(run, "energy", "typ")
    model = read_table(run_file(run, "model", "typ", "energy_code.txt"), 5)
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=110)
    for mode, colour, column in (("four", "tab:blue", 1), ("one", "tab:orange", 3)):
        path = folder / f"energy_{mode}.dat"
        if not path.exists():
            sys.exit(f"plot_figures: no {path}")
        columns = read_wrdata(path, energy_bench.NAMES)
        points = []
        for index, code in enumerate(energy_bench.CODES[1:], start=1):
            start = energy_bench.FIRST_SAMPLE + index * energy_bench.PERIOD
            total = sum(energy_per_period(columns["time"], columns[f"v_{supply}"],
                                          columns[f"i_{supply}"], start, energy_bench.PERIOD, 1)
                        for supply in ("vref", "vddd"))
            points.append((code, total * 1e12))
        axis.plot([p[0] for p in points], [p[1] for p in points], "o", color=colour,
                  label=f"{mode}-step, transistors")
        axis.plot(model[:, 0], model[:, column] + model[:, column + 1], "-", color=colour,
                  linewidth=1, label=f"{mode}-step, model")
    axis.set_xlabel("code")
    axis.set_ylabel("vref and vddd energy (pJ)")
    axis.set_title("Energy per conversion against code at typ")
    axis.legend(fontsize=7)
    axis.grid(alpha=0.3)
    finish(figure, "energy_code.png")


def spectrum(run, corner):
    table = read_table(run_file(run, "model", corner, "spectrum.txt"), 3)
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    axis.plot(table[1:, 1] / 1e3, table[1:, 2], linewidth=0.6)
    axis.set_ylim(-140, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_title(f"Model spectrum at {corner}, worst mismatch draw, -0.5 dBFS")
    axis.grid(alpha=0.3)
    finish(figure, "spectrum.png")


def offset_common_mode(run):
    """Mean and sigma of the comparator offset over the seeds at each common mode."""
    line = re.compile(r"^offset_cm(\d+)_mv = (\S+)$", re.MULTILINE)
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for corner in CORNERS:
        logs = sorted((run / "spec" / "offset").glob(f"{corner}_sample_*/run.log"))
        samples = {}
        for log in logs:
            for divider, value in line.findall(log.read_text()):
                samples.setdefault(int(divider), []).append(float(value))
        if not samples or len({len(v) for v in samples.values()}) != 1:
            sys.exit(f"plot_figures: offsets missing or uneven in the offset run at {corner}")
        dividers = sorted(samples)
        levels = [1.0 / d for d in dividers]
        sigma = [np.std(samples[d], ddof=1) for d in dividers]
        mean = [np.mean(samples[d]) for d in dividers]
        line_sigma, = axis.plot(levels, sigma, "o-", label=f"{corner} sigma")
        axis.plot(levels, mean, "x--", color=line_sigma.get_color(), label=f"{corner} mean")
    axis.set_xscale("log", base=2)
    axis.set_xticks(levels, [f"{level * 1e3:.0f} mV" for level in levels])
    axis.minorticks_off()
    axis.set_xlabel("input common mode (V)")
    axis.set_ylabel("offset (mV)")
    axis.set_title(f"Comparator offset over {len(logs)} seeds, extracted layout")
    axis.legend(fontsize=7, ncol=3)
    axis.grid(alpha=0.3, which="both")
    finish(figure, "offset_common_mode.png")


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    run = pathlib.Path(sys.argv[1])
    OUT.mkdir(parents=True, exist_ok=True)
    staircase(run)
    generator(run)
    energy_split(run)
    energy_code(run)
    figures = {}
    for corner in CORNERS:
        text = run_file(run, "model", corner, "command.log").read_text()
        match = re.search(r"^sndr_db = (\S+)$", text, re.MULTILINE)
        if not match:
            sys.exit(f"plot_figures: no sndr_db in the model run at {corner}")
        figures[corner] = float(match.group(1))
    spectrum(run, min(figures, key=figures.get))
    offset_common_mode(run)


if __name__ == "__main__":
    main()
