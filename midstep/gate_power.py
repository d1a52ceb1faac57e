"""Sequencer and register shares of a gate netlist's power report, and its split by group."""
import json
import re

# sequencer instances as yosys flattens them for logic_power, and as the flow keeps them
SEQUENCER = re.compile(r"^(stepped|direct)_\d+__(side_[pn]|gate)_"
                       r"|^(stepped|direct)\[\d\]\.(side_[pn]|gate)/")
BUFFERS = re.compile(r"^sg13g2_(buf|inv)_\d+$")
OUTPUTS = ("X", "Y", "Q")

# groups of the split, in the order printed
GROUPS = ("clock_buffers", "latches", "flip_flops", "buffers", "port_buffers", "register_logic",
          "sequencers")
SELF_TIMED = ("ready", "quarter")
TREE = re.compile(r"^(clkbuf|clkload)")
FLIP_FLOPS = re.compile(r"^sg13g2_s?df\w+$")
LATCHES = re.compile(r"^sg13g2_dl[hl]\w*$")
BUFFER_CELLS = re.compile(r"^sg13g2_(buf_\d+|dlygate\w+)$")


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


def ports(text):
    """Input and output port names of a structural Verilog netlist, bits of a bus as name[i]."""
    found = {"input": set(), "output": set()}
    for direction, msb, lsb, name in re.findall(
            r"^\s*(input|output)\s+(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*;", text, re.MULTILINE):
        if msb:
            low, high = sorted((int(msb), int(lsb)))
            found[direction].update(f"{name}[{bit}]" for bit in range(low, high + 1))
        else:
            found[direction].add(name)
    if not found["input"] or not found["output"]:
        raise PowerError("the netlist declares no input or no output port")
    return found["input"], found["output"]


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


def groups(cells, inputs, outputs):
    """The group of every instance.

    clock_buffers are the buffers and inverters that carry ready or quarter from their ports,
    each fed by a port or by another of them, and every cell that the clock tree builder named.
    port_buffers are the other buffers fed by an input port or driving an output port. Cells
    are then sorted by kind, and what is left is register logic.
    """
    missing = [port for port in SELF_TIMED if port not in inputs]
    if missing:
        raise PowerError(f"no input port {', '.join(missing)} in the netlist")
    members = sequencer_cells(cells)
    group = {name: "sequencers" for name in members}

    def buffer(cell):
        return BUFFER_CELLS.match(cell) or BUFFERS.match(cell)

    clock_nets = set(SELF_TIMED)
    changed = True
    while changed:
        changed = False
        for name, (cell, pins) in cells.items():
            if name in group or not buffer(cell) or pins.get("A") not in clock_nets:
                continue
            group[name] = "clock_buffers"
            clock_nets.update(net for pin, net in pins.items() if pin in OUTPUTS and net)
            changed = True
    for name, (cell, pins) in cells.items():
        if name in group:
            continue
        driven = {net for pin, net in pins.items() if pin in OUTPUTS}
        if TREE.match(name):
            group[name] = "clock_buffers"
        elif BUFFER_CELLS.match(cell) and (pins.get("A") in inputs or driven & outputs):
            group[name] = "port_buffers"
        elif FLIP_FLOPS.match(cell):
            group[name] = "flip_flops"
        elif LATCHES.match(cell):
            group[name] = "latches"
        elif BUFFER_CELLS.match(cell):
            group[name] = "buffers"
        else:
            group[name] = "register_logic"
    return group


def split(rows, cells, inputs, outputs, period_ns):
    """Dynamic energy a conversion of each group in pJ, from average power over the sample
    period. The groups add up to the sequencer and register shares together."""
    if set(rows) != set(cells):
        missing = sorted(set(cells) ^ set(rows))
        raise PowerError(f"the power report and the netlist differ in {missing[:3]}")
    scale = period_ns * 1e-9 * 1e12
    energy = dict.fromkeys(GROUPS, 0.0)
    for name, group in groups(cells, inputs, outputs).items():
        energy[group] += rows[name][0] * scale
    return energy
