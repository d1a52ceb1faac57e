"""Reading SPICE text (printed figures, subcircuit devices, the kit's corner sections) and
writing the whole ADC's staircase deck."""
import pathlib
import re

from midstep.measure import MeasureError

ROOT = pathlib.Path(__file__).resolve().parents[1]

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def read_figures(text, names):
    """Figures printed as 'name = number' (meas, echo, print), as floats; every name must be there.

    Text after the number (a measure's from= and to=) is left alone. A figure printed twice keeps
    its last value, and a name printed without a number raises.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
            continue
        head = re.match(r"^\s*([A-Za-z_]\w*)\s*=", line)
        if head and head.group(1).lower() in {name.lower() for name in names}:
            raise MeasureError(f"figure {head.group(1)} is not a number: {line.strip()}")
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise MeasureError("no figure " + ", ".join(missing))
    return {name: found[name.lower()] for name in names}


def spice_number(text):
    """A SPICE number with its scale suffix and an optional unit (2.5u, 1.3e-15, 4meg), as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*",
                         text.strip().lower())
    if not match:
        raise MeasureError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def read_subckt(text, name):
    """Ports, elements and parameters of subcircuit name in a netlist, continuation lines joined.

    Each element is (instance, nodes, model, parameters) for subcircuit calls and MOS devices, and
    (instance, nodes, None, {'value': farad}) for capacitors. Parameters of the .subckt line and
    of .param lines are kept as written, numbers as floats and expressions as text.
    """
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    body = None
    ports = None
    elements = []
    parameters = {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            body = True
            ports = [word for word in words[2:] if "=" not in word]
            parameters.update(_assignments(" ".join(words[2:])))
            continue
        if body and words[0].lower() == ".ends":
            return ports, elements, parameters
        if body and words[0].lower() == ".param":
            parameters.update(_assignments(line.split(None, 1)[1]))
            continue
        if not body or words[0].startswith("."):
            continue
        head = words[0][0].lower()
        if head == "c":
            if len(words) < 4:
                raise MeasureError(f"unreadable capacitor: {line}")
            elements.append((words[0], words[1:3], None, {"value": spice_number(words[3])}))
        elif head == "x":
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise MeasureError(f"unreadable instance: {line}")
            elements.append((words[0], nodes[:-1], nodes[-1], _assignments(" ".join(words[1:]))))
    raise MeasureError(f"no subcircuit {name}" if body is None else f"subcircuit {name} has no .ends")


def deck_parameters(text):
    """Parameters of a deck's own .param lines outside its subcircuits, numbers as floats."""
    found = {}
    inside = False
    for raw in text.splitlines():
        words = raw.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
        elif keyword == ".ends":
            inside = False
        elif keyword == ".param" and not inside:
            found.update(_assignments(raw.split(None, 1)[1] if len(words) > 1 else ""))
    return found


def _assignments(text):
    """name=value pairs of a SPICE line, braces kept whole, numbers as floats."""
    found = {}
    for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", text):
        try:
            found[key.lower()] = spice_number(value)
        except MeasureError:
            found[key.lower()] = value
    return found


def evaluate(value, parameters):
    """A parameter's value in SI units, with {expressions} over the other parameters."""
    if isinstance(value, float):
        return value
    text = str(value).strip()
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    names = {"max": max, "min": min, "sqrt": lambda x: x ** 0.5}
    for key in re.findall(r"[A-Za-z_]\w*", text):
        if key not in names and key.lower() in parameters:
            names[key] = evaluate(parameters[key.lower()], parameters)
    try:
        return float(eval(text[1:-1], {"__builtins__": {}}, names))
    except Exception as error:
        raise MeasureError(f"can't evaluate {text}: {error}") from None


def corner_section(header_text, library):
    """Path and section of the kit's .lib line in a header for one corner file (cornerCAP.lib)."""
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and pathlib.Path(words[1]).name == library:
            return pathlib.Path(words[1]), words[2]
    raise MeasureError(f"the header loads no section of {library}")


def cap_area_density(header_text):
    """cap_cmim's area capacitance at the header's corner, in F per um2, from the kit's corner file."""
    path, section = corner_section(header_text, "cornerCAP.lib")
    text = path.read_text()
    match = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError(f"{path} has no section {section}")
    value = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)", match.group(1), re.MULTILINE)
    if not value:
        raise MeasureError(f"section {section} of {path} sets no cap_carea")
    factors = value.group(1).split("*")
    density = 1.0
    for factor in factors:
        density *= spice_number(factor)
    return density


def mismatch_header(header_text, seed):
    """The header with the kit's mismatch sections for MOS, resistors and capacitors, and a fixed seed."""
    lines = []
    swapped = 0
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib":
            library = pathlib.Path(words[1]).name
            if library in ("cornerMOSlv.lib", "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib"):
                if not words[2].endswith("_mismatch"):
                    line = f".lib {words[1]} {words[2]}_mismatch"
                swapped += 1
        if re.match(r"^\s*\.option", line, re.IGNORECASE) and "seed=" in line.lower():
            line = re.sub(r"seed=\d+", f"seed={seed}", line, flags=re.IGNORECASE)
        lines.append(line)
    if swapped < 4:
        raise MeasureError("the header lacks a MOS, resistor or capacitor corner section")
    text = "\n".join(lines) + "\n"
    if not re.search(rf"seed={seed}\b", text):
        text += f".option seed={seed}\n"
    return text


def staircase_source(name, sign, vref, codes, first_sample, period, supply_ramp):
    """PWL input source of one side stepping through codes, one level a sample period.

    Each level is held from 2 us before its sampling edge. The first rises with the supplies,
    so the circuit starts with every node at 0 V.
    """
    points = ["0 0"]
    previous = None
    for index, code in enumerate(codes):
        vdiff = (code + 0.5 - 512) / 512 * vref
        level = vref / 2 + sign * vdiff / 2
        start = supply_ramp if index == 0 else first_sample + index * period - 2e-6
        if index:
            points.append(f"{start:.4e} {previous:.6f}")
            start += 10e-9
        points.append(f"{start:.4e} {level:.6f}")
        previous = level
    return f"{name} {name[1:]}_s 0 pwl(" + " ".join(points) + ")"


def staircase_deck(title, header, netlist, top, vref, one_step, codes, timing, step, waves, data):
    """Deck of the whole ADC in its bench frame converting codes, one a sample period.

    timing is (first sample, sample period, supply ramp) in seconds. The run writes waves to
    data with wrdata.
    """
    first_sample, period, supply_ramp = timing
    stop = first_sample + len(codes) * period + 10e-9
    return "\n".join([
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'ip' / 'dac_side.spice'}",
        f".include {top}",
        f".include {ROOT / 'benches' / 'adc_frame.spice'}",
        f".param one_step_level={int(one_step)}",
        staircase_source("vinp", 1, vref, codes, first_sample, period, supply_ramp),
        staircase_source("vinn", -1, vref, codes, first_sample, period, supply_ramp),
        f".tran {step} {stop:.4e}",
        ".control",
        "set num_threads=1",
        "save " + " ".join(waves),
        "run",
        f"wrdata {data} " + " ".join(waves),
        "quit",
        ".endc",
        ".end",
        "",
    ])
