#!/usr/bin/env python3
"""Draw the datasheet's figures from the folders of signoff sim runs.

Usage: plot_figures.py RUNS

RUNS holds one folder a run, named BENCH_CORNER, each made by
    signoff sim signoff/midstep_sar.toml BENCH --corner CORNER --out RUNS/BENCH_CORNER
with a log of the command beside it as RUNS/BENCH_CORNER.log. The staircase figure needs
staircase_typ, staircase_slow and staircase_fast; the generator figure the three generator
runs; the energy figure energy_typ.log. The PNGs are written to doc/img/. Needs matplotlib.
"""
import pathlib
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from midstep.measure import endpoint_errors, read_wrdata  # noqa: E402
from post_codes import NAMES, conversions  # noqa: E402

CORNERS = {"typ": 1.2, "slow": 1.08, "fast": 1.32}
OUT = ROOT / "doc" / "img"


def run_file(runs, bench, corner, name):
    found = sorted((runs / f"{bench}_{corner}").rglob(name))
    if not found:
        sys.exit(f"plot_figures: no {name} under {runs / f'{bench}_{corner}'}")
    return found[0]


def staircase(runs):
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for corner, vdd in CORNERS.items():
        columns = read_wrdata(run_file(runs, "staircase", corner, "staircase.dat"), NAMES)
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
    figure.tight_layout()
    figure.savefig(OUT / "staircase.png")


def generator(runs):
    line = re.compile(r"conversion (\d+): v3q (\S+) % vhalf (\S+) % v1q (\S+) %")
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=110)
    for corner in CORNERS:
        text = run_file(runs, "generator", corner, "run.log").read_text()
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
    figure.tight_layout()
    figure.savefig(OUT / "generator.png")


def energy(runs):
    text = (runs / "energy_typ.log").read_text()
    parts = {"vref": "vref_{mode}_pj", "vddd": "vddd_{mode}_pj",
             "sequencers": "logic_sequencer_{mode}_pj"}
    values = {}
    for mode in ("four", "one"):
        for part, name in parts.items():
            name = name.format(mode=mode)
            match = re.search(rf"\b{name}\s*=\s*([-0-9.eE+]+)", text)
            if not match:
                sys.exit(f"plot_figures: no {name} in the energy run")
            values[mode, part] = float(match.group(1))
    figure, axis = plt.subplots(figsize=(5.5, 3.0), dpi=110)
    for index, mode in enumerate(("four", "one")):
        bottom = 0.0
        for part, colour in zip(parts, ("tab:blue", "tab:orange", "tab:green")):
            value = values[mode, part]
            axis.barh(index, value, left=bottom, color=colour, label=part if index == 0 else None)
            bottom += value
        axis.text(bottom + 0.3, index, f"{bottom:.1f} pJ", va="center", fontsize=8)
    axis.set_xlim(0, 1.2 * max(sum(values[mode, part] for part in parts) for mode in ("four", "one")))
    axis.set_yticks([0, 1], ["four-step", "one-step"])
    axis.set_xlabel("energy per conversion counted for the saving (pJ)")
    axis.set_title("Energy per conversion at typ, eight levels")
    axis.legend(fontsize=8, loc="lower right")
    figure.tight_layout()
    figure.savefig(OUT / "energy.png")


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    runs = pathlib.Path(sys.argv[1])
    OUT.mkdir(parents=True, exist_ok=True)
    staircase(runs)
    generator(runs)
    energy(runs)


if __name__ == "__main__":
    main()
