"""Sequencer and register shares of a gate netlist's power report."""
import json
import re

# sequencer instances as yosys flattens them for logic_power, and as the flow keeps them
SEQUENCER = re.compile(r"^(stepped|direct)_\d+__(side_[pn]|gate)_"
                       r"|^(stepped|direct)\[\d\]\.(side_[pn]|gate)/")
BUFFERS = re.compile(r"^sg13g2_(buf|inv)_\d+$")
OUTPUTS = ("X", "Y", "Q")


class PowerError(ValueError):
    """Raised when a netlist or a power report can't be read."""


def instances(text):
    """Cell and pin-to-net map of every instance of a structural Verilog netlist, by plain name."""
    cells = {}
    for cell, name, body in re.findall(r"^\s*(sg13g2_\w+)\s+(\\\S+|\S+)\s*\((.*?)\);", text,
                                       re.MULTILINE | re.DOTALL):
        pins = dict(re.findall(r"\.(\w+)\(\s*(\\\S+|[^()\s]*)\s*\)", body))
        cells[name.lstrip("\\")] = (cell, pins)
    if not cells:
        raise PowerError("no instance in the netlist")
    return cells


def sequencer_cells(cells):
    """The sequencer instances, with every buffer or inverter that a sequencer drives.

    The flow buffers the decode on its way to the ports, and those buffers switch with the
    sequencer that drives them. Every other instance counts to the register.
    """
    drivers = {}
    for name, (cell, pins) in cells.items():
        for pin, net in pins.items():
            if pin in OUTPUTS and net:
                drivers[net] = name
    members = {name for name in cells if SEQUENCER.match(name)}
    if not members:
        raise PowerError("no sequencer instance in the netlist")
    changed = True
    while changed:
        changed = False
        for name, (cell, pins) in cells.items():
            driver = drivers.get(pins.get("A"))
            if name not in members and BUFFERS.match(cell) and driver in members:
                members.add(name)
                changed = True
    return members


def power_rows(text):
    """Plain name, dynamic and leakage power of each instance in report_power's JSON."""
    # OpenSTA writes escaped names as they are, with backslashes that JSON does not allow
    text = re.sub(r'\\(?!["\\/bfnrtu])', r"\\\\", text)
    try:
        rows = {}
        for row in json.loads(text):
            name = row["name"].replace("\\", "")
            if name in rows:
                raise PowerError(f"instance {name} listed twice")
            rows[name] = (float(row["internal"]) + float(row["switching"]), float(row["leakage"]))
    except (ValueError, KeyError, TypeError) as error:
        raise PowerError(f"unreadable power report: {error}") from None
    return rows


def shares(rows, cells, period_ns):
    """Sequencer, register and leakage energy a conversion in pJ, from average power over the
    sample period."""
    if set(rows) != set(cells):
        missing = sorted(set(cells) ^ set(rows))
        raise PowerError(f"the power report and the netlist differ in {missing[:3]}")
    members = sequencer_cells(cells)
    scale = period_ns * 1e-9 * 1e12
    sequencer = sum(dynamic for name, (dynamic, _) in rows.items() if name in members) * scale
    register = sum(dynamic for name, (dynamic, _) in rows.items() if name not in members) * scale
    leakage = sum(leak for _, leak in rows.values()) * scale
    return sequencer, register, leakage
