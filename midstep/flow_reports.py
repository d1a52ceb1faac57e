"""Figures of the control logic's OpenROAD flow and of its gate-level run."""
import math
import re
from pathlib import Path

# order of the gate-level testbench's watched vector, from bit 0 up
WATCHED = ([f"low_n_n[{c}]" for c in range(9)] + [f"low_n_p[{c}]" for c in range(9)]
           + [f"{way}_{side}[{c}]" for way in ("q1_n", "half", "q3") for side in "np"
              for c in range(4, 9)]
           + [f"ref_n[{c}]" for c in range(9)] + [f"ref_p[{c}]" for c in range(9)]
           + ["ref_d_n", "ref_d_p", "restore"])
DECISIONS = 10
CLEAR = DECISIONS + 1
# bit cycles at whose falling quarter restore moves, after rising with hold
RESTORE_MOVES = (1, 2, 4, 5, 6)


class FlowError(ValueError):
    """Raised when a report is missing, unfinished or can't be read."""


def read(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text()


# flow reports

def route_violations(drc_report, route_log):
    """Violations left by the detailed router, as its log and DRC report give them, and
    the nets that its last antenna check found."""
    drc = read(drc_report)
    log = read(route_log)
    router = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", log, re.MULTILINE)
    antenna = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", log, re.MULTILINE)
    if not router or not antenna or "[INFO DRT-0198] Complete detail routing." not in log:
        raise FlowError(f"no finished routing with violation counts in {route_log}")
    listed = len(re.findall(r"^\s*violation type:", drc, re.MULTILINE))
    if drc.strip() and not listed:
        raise FlowError(f"unreadable DRC report {drc_report}")
    return max(int(router[-1]), listed) + int(antenna[-1])


def unconnected_supplies(output):
    """Instance supply pins on no net, as supplies.tcl lists and counts them."""
    checked = re.findall(r"^supply pins checked: (\d+)$", output, re.MULTILINE)
    counted = re.findall(r"^supply pins unconnected: (\d+)$", output, re.MULTILINE)
    listed = re.findall(r"^unconnected supply pin \S+ \S+$", output, re.MULTILINE)
    if len(checked) != 1 or len(counted) != 1:
        raise FlowError("no single supply pin count")
    if int(checked[0]) == 0:
        raise FlowError("no supply pin in the block")
    if int(counted[0]) != len(listed):
        raise FlowError(f"{counted[0]} unconnected supply pins counted, {len(listed)} listed")
    return len(listed)


def worst_slack(output, check):
    """The one 'worst slack max|min X' line that OpenSTA printed."""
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
    text = read(report)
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
    kept = []
    skip = False
    for line in text.split("\n"):
        if skip:
            skip = False
        elif line.strip() == "ifnone":
            skip = True
        else:
            kept.append(line)
    return "\n".join(kept)


# pulse counts

def first_edge_delay(output):
    """Delay from the first decision's ready edge to the first output edge, in ns."""
    values = re.findall(r"^first_edge_ns = (\S+)$", output, re.MULTILINE)
    if len(values) != 1:
        raise FlowError("the gate-level run printed no single first edge delay")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"unparsed first edge delay {values[0]!r}") from None
    if not 0.0 < value < 100.0:
        raise FlowError(f"first edge delay {values[0]} ns: the delays were not annotated")
    return value


def expected_edges(code, mode):
    """Edges of every watched output in each window of one conversion.

    Window 0 runs from hold rising to the first decision, window d from decision d to the
    next, and the last window holds the clear as hold falls. Every edge not listed is an error.
    """
    if mode not in ("four", "one") or not 0 <= code < 1 << DECISIONS:
        raise FlowError(f"no sequence for code {code} in mode {mode}")
    edges = {(0, f"ref_{side}[{c}]"): 1 for side in "pn" for c in range(9)}
    edges[(0, "ref_d_p")] = edges[(0, "ref_d_n")] = 1
    if mode == "four":
        edges[(0, "restore")] = 1
    for decision in range(1, DECISIONS + 1):
        capacitor = 9 - decision
        outp = 1 - ((code >> (DECISIONS - decision)) & 1)
        side = "p" if outp else "n"
        if capacitor >= 0:
            edges[(decision, f"ref_{side}[{capacitor}]")] = 1
            edges[(decision, f"low_n_{side}[{capacitor}]")] = 1
            if capacitor >= 4 and mode == "four":
                for way in ("q3", "half", "q1_n"):
                    edges[(decision, f"{way}_{side}[{capacitor}]")] = 2
        if mode == "four" and decision in RESTORE_MOVES:
            edges[(decision, "restore")] = 1
        if capacitor >= 0:
            other = "n" if outp else "p"
            edges[(CLEAR, f"low_n_{side}[{capacitor}]")] = 1
            edges[(CLEAR, f"ref_{other}[{capacitor}]")] = 1
    edges[(CLEAR, "ref_d_p")] = edges[(CLEAR, "ref_d_n")] = 1
    return edges


def count_pulses(output, codes, mode):
    """Extra and missing pulses in the testbench's edge counts, each edge pair a pulse."""
    observed = {}
    windows = set()
    finished = None
    for line in output.splitlines():
        if match := re.fullmatch(r"edges (\d+) (\d+) (\d+) (\d+)", line):
            conversion, window, index, count = map(int, match.groups())
            if index >= len(WATCHED) or conversion >= len(codes) or window > CLEAR:
                raise FlowError(f"edge count out of range: {line}")
            if (conversion, window, WATCHED[index]) in observed:
                raise FlowError(f"edge count given twice: {line}")
            observed[(conversion, window, WATCHED[index])] = count
        elif match := re.fullmatch(r"window (\d+) (\d+)", line):
            windows.add(tuple(map(int, match.groups())))
        elif match := re.fullmatch(r"conversions = (\d+)", line):
            finished = int(match.group(1))
        elif line.startswith(("error", "ERROR", "SDF ERROR")):
            raise FlowError(f"gate-level run: {line}")
    if finished != len(codes):
        raise FlowError(f"gate-level run finished {finished} of {len(codes)} conversions")
    missing_windows = {(c, w) for c in range(len(codes)) for w in range(CLEAR + 1)} - windows
    if missing_windows:
        raise FlowError(f"no edge counts for windows {sorted(missing_windows)[:3]}")

    extra = missing = 0
    for conversion, code in enumerate(codes):
        expected = expected_edges(code, mode)
        for window in range(CLEAR + 1):
            for name in WATCHED:
                difference = (observed.get((conversion, window, name), 0)
                              - expected.get((window, name), 0))
                if difference > 0:
                    extra += math.ceil(difference / 2)
                elif difference < 0:
                    missing += math.ceil(-difference / 2)
    return extra, missing
