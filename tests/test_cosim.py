import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "cosim"
THRESHOLD = 0.6

INPUTS = ["rst_n", "one_step", "sample", "hold", "ready", "quarter", "outp"]

# smoke timeline in ns, as written into cases/cosim_smoke.sp
QUARTER = 50
HIGH = 105
LOW = 115
CONVERSIONS = [(200, 0, 717, 2700), (3000, 1, 306, 5500)]
# bit cycles with restore high in four-step mode; the pointer moves at the falling quarter
RESTORE_CYCLES = (1, 3, 4, 6)


def compile_toy(name):
    source = CASES / f"{name}.v"
    library = BUILD / f"{name}.so"
    if library.exists() and library.stat().st_mtime > source.stat().st_mtime:
        return
    BUILD.mkdir(parents=True, exist_ok=True)
    library.unlink(missing_ok=True)
    subprocess.run(["ngspice", "vlnggen", str(source)], cwd=BUILD, capture_output=True, check=True)
    assert library.exists(), f"vlnggen did not build {library}"


def run_deck(name):
    result = subprocess.run(["ngspice", "-b", str(CASES / f"{name}.sp")], cwd=BUILD,
                            capture_output=True, text=True)
    (BUILD / f"{name}.log").write_text(result.stdout + result.stderr)
    assert result.returncode == 0, f"ngspice failed on {name}, see {BUILD / name}.log"
    table = BUILD / f"{name}.txt"
    with open(table) as handle:
        header = handle.readline().split()
    data = np.loadtxt(table, skiprows=1)
    columns = {label[2:-1] if label.startswith("v(") else label: data[:, i]
               for i, label in enumerate(header)}
    return columns


class Trace:
    def __init__(self, columns):
        self.time = columns.pop("time") * 1e9
        self.columns = columns

    def at(self, name, time):
        return bool(np.interp(time, self.time, self.columns[name]) > THRESHOLD)

    def word(self, names, time):
        return [int(self.at(name, time)) for name in names]

    def edges(self, name, start, stop, rising=None):
        window = (self.time >= start) & (self.time <= stop)
        level = self.columns[name][window] > THRESHOLD
        change = np.nonzero(level[1:] != level[:-1])[0]
        times = self.time[window][change + 1]
        if rising is not None:
            times = times[level[change + 1] == rising]
        return times


def toy_outputs(trace, time):
    return trace.word([f"o{i}" for i in range(81)], time)


@pytest.fixture(scope="module")
def library():
    result = subprocess.run(["make", "-f", "mk/logic.mk", "logic"], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    BUILD.mkdir(parents=True, exist_ok=True)


def test_pass_through_order():
    compile_toy("cosim_pass")
    trace = Trace(run_deck("cosim_pass"))
    for value in range(128):
        time = 10 * value + 5
        inputs = trace.word([f"a{i}" for i in range(7)], time)
        assert int("".join(map(str, inputs)), 2) == value
        expected = inputs + [0] * 74
        if value < 74:
            expected[7 + value] = 1
        assert toy_outputs(trace, time) == expected, f"din = {value}"


def test_register_order():
    compile_toy("cosim_register")
    trace = Trace(run_deck("cosim_register"))
    expected = {25: "00000", 90: "00000", 150: "10110", 250: "01001", 350: "11100",
                380: "11100", 420: "00011", 470: "00000"}
    for time, word in expected.items():
        outputs = toy_outputs(trace, time)
        bits = [int(bit) for bit in word]
        assert outputs[:5] == bits and outputs[76:] == bits, f"t = {time} ns"
        assert sum(outputs[5:76]) == 0


def way_state(code, one_step, capacitor, side, decision, phase):
    taken = 9 - capacitor
    outp = 1 - (code >> (capacitor + 1) & 1)
    chosen = (side == "p") == bool(outp)
    if decision is None or taken > decision or not chosen:
        return "ref"
    if taken < decision or one_step or capacitor < 4:
        return "low"
    return ("3q", "half", "1q", "low")[phase]


def expected_outputs(conversion, previous_code, checkpoint):
    start, one_step, code, end = conversion
    stage, decision, phase = checkpoint
    holding = stage in ("hold", "decision", "finished")
    values = {
        "run": int(stage == "hold" or (stage == "decision" and decision < 10)),
        "restore": int(not one_step and (stage == "hold" or stage == "decision" and (
            decision + (phase == 3)) in RESTORE_CYCLES)),
        "eoc": int(stage == "finished"),
        "ref_d_p": int(holding),
        "ref_d_n": int(holding),
    }
    latched = stage in ("finished", "released") or decision == 10
    for bit in range(10):
        values[f"code{bit}"] = (code if latched else previous_code) >> bit & 1
    for side in "pn":
        for capacitor in range(9):
            if stage in ("tracking", "released"):
                way = "off"
            elif stage == "hold":
                way = "ref"
            else:
                way = way_state(code, one_step, capacitor, side, 10 if decision is None else decision,
                                phase)
            values[f"ref_{side}{capacitor}"] = int(way == "ref")
            values[f"low_n_{side}{capacitor}"] = int(way != "low")
            if capacitor >= 4:
                values[f"q3_{side}{capacitor}"] = int(way == "3q")
                values[f"half_{side}{capacitor}"] = int(way == "half")
                values[f"q1_n_{side}{capacitor}"] = int(way != "1q")
    return values


def checkpoints(conversion):
    start, one_step, code, end = conversion
    points = [(start - 20, ("tracking", None, None)), (start + 2 * QUARTER, ("hold", None, None))]
    rise = start + 10 + 2 * QUARTER + 20
    for decision in range(1, 10):
        fall = rise + HIGH
        for phase, time in enumerate((rise + 25, rise + 75, fall + 25, fall + 75)):
            points.append((time, ("decision", decision, phase)))
        rise += HIGH + LOW
    points.append((rise + 5, ("decision", 10, 0)))
    points.append((rise + 30, ("finished", None, None)))
    points.append((end + 20, ("released", None, None)))
    return points, rise


@pytest.fixture(scope="module")
def smoke(library):
    return Trace(run_deck("cosim_smoke"))


@pytest.mark.parametrize("index", [0, 1], ids=["four_step", "one_step"])
def test_smoke_sequence(smoke, index):
    conversion = CONVERSIONS[index]
    previous = CONVERSIONS[index - 1][2] if index else 0
    points, last_rise = checkpoints(conversion)
    history = []
    for time, checkpoint in points:
        expected = expected_outputs(conversion, previous, checkpoint)
        observed = {name: int(smoke.at(name, time)) for name in expected}
        wrong = {name: observed[name] for name in expected if observed[name] != expected[name]}
        assert not wrong, f"t = {time} ns {checkpoint}: {wrong}"
        history.append(expected)

    # no extra edge between checkpoints, so no glitch on any output
    start, end = points[0][0], points[-1][0]
    for name in history[0]:
        levels = [values[name] for values in history]
        expected_edges = sum(a != b for a, b in zip(levels, levels[1:]))
        assert len(smoke.edges(name, start, end)) == expected_edges, name


@pytest.mark.parametrize("index", [0, 1], ids=["four_step", "one_step"])
def test_smoke_edges(smoke, index):
    start, one_step, code, end = CONVERSIONS[index]
    rises = [start + 10 + 2 * QUARTER + 20 + (HIGH + LOW) * k for k in range(10)]
    latency = 2.0

    restore = smoke.edges("restore", start, end, rising=True)
    moves = [rise + HIGH + QUARTER for rise in rises]
    expected = [] if one_step else [start + 10, moves[1], moves[4]]
    assert len(restore) == len(expected)
    assert np.all(np.abs(restore - np.array(expected)) < latency)

    assert np.abs(smoke.edges("run", start + 100, end, rising=False) - rises[9]).max() < latency
    ready_fall = smoke.edges("ready", rises[9], end, rising=False)[0]
    assert np.abs(smoke.edges("eoc", start, end, rising=True) - ready_fall).max() < latency
    assert np.abs(smoke.edges("eoc", end - 10, end + 100, rising=False) - end).max() < latency

    assert sum(smoke.at(f"code{bit}", rises[9] + 5) << bit for bit in range(10)) == code
    assert len(smoke.edges("code0", rises[9] + 1, end + 100)) == 0
