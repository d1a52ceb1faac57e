#!/usr/bin/env python3
"""The generator bench with the thick-oxide devices at the corner opposite to the thin-oxide ones.

signoff sets both device kinds to the corner's process, so the thick-oxide section of the header is
swapped here (ss for an ff corner, ff for an ss corner) before benches/generator.sp runs, and the
stress and phase figures follow from benches/post_stress.py as in the generator bench.
"""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from midstep.measure import MeasureError  # noqa: E402

OPPOSITE = {"ss": "ff", "ff": "ss"}


def opposed_header(text, process):
    """The header with cornerMOShv.lib at the section opposite to process."""
    if process not in OPPOSITE:
        raise MeasureError(f"process {process} has no opposite corner, only ss and ff have")
    pattern = re.compile(rf"^(\.lib\s+\S*cornerMOShv\.lib\s+)mos_{process}\s*$", re.MULTILINE | re.IGNORECASE)
    thin = re.compile(rf"^\.lib\s+\S*cornerMOSlv\.lib\s+mos_{process}\s*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1 or len(thin.findall(text)) != 1:
        raise MeasureError(f"the header needs one thin-oxide and one thick-oxide line at mos_{process}")
    return pattern.sub(lambda match: f"{match.group(1)}mos_{OPPOSITE[process]}", text)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    process = os.environ["SIGNOFF_PROCESS"].lower()
    header = folder / "header_opposed.spice"
    header.write_text(opposed_header(pathlib.Path(os.environ["SIGNOFF_HEADER"]).read_text(), process))
    deck = (ROOT / "benches" / "generator.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    title = f"{deck[0]}, thin oxide at mos_{process} and thick oxide at mos_{OPPOSITE[process]}"
    (folder / "run.sp").write_text("\n".join([title, f".include {header}",
                                              f".include {os.environ['SIGNOFF_NETLIST']}"] + deck[1:]) + "\n")
    with open(folder / "generator.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    text = (folder / "generator.log").read_text()
    if status != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise MeasureError(f"ngspice failed, see {folder}/generator.log")
    print("\n".join(line for line in text.splitlines() if re.match(r"^\w+ = \S+$", line)))
    post = subprocess.run([sys.executable, str(ROOT / "benches" / "post_stress.py"), "stress.dat", "xgenerator"],
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    print(post.stdout, end="")
    if post.returncode != 0:
        raise MeasureError(f"post_stress failed: {post.stderr.strip()}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, KeyError, OSError) as error:
        sys.exit(f"generator_opposed: {error}")
