"""Non-overlap of the step generator's two switch phases, from a transient of its control lines."""
import numpy as np

from midstep.measure import MeasureError

# a switch counts as conducting from 0.25 V of gate drive beyond the rail it can reach, below the
# lowest threshold of the kit's thin-oxide devices (0.33 V for pmos at ff and 85 C)
ON_LEVEL = 0.25
LINES = {"pline": "pmos", "nline": "nmos", "gate": "nmos"}


def _rising_crossings(time, margin):
    """Times where margin goes from negative to zero or above, linear between points."""
    below = margin < 0
    index = np.flatnonzero(below[:-1] & ~below[1:])
    first, second = margin[index], margin[index + 1]
    return time[index] + (0 - first) / (second - first) * (time[index + 1] - time[index])


def _falling_crossings(time, margin):
    return _rising_crossings(time, -margin)


def _check(time, waveforms):
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size < 2 or not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time must be finite, rising and hold two or more points")
    checked = {}
    for name, values in waveforms.items():
        values = np.asarray(values, dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise MeasureError(f"waveform {name} is not a finite series as long as time")
        checked[name] = values
    return time, checked


def restore_edges(time, restore, supply):
    """Times and directions (True for rising) of restore crossing half the supply."""
    time, waves = _check(time, {"restore": restore, "supply": supply})
    margin = waves["restore"] - waves["supply"] / 2
    rising = [(at, True) for at in _rising_crossings(time, margin)]
    falling = [(at, False) for at in _falling_crossings(time, margin)]
    return sorted(rising + falling)


def conduction(kind, line, reference, on_level=ON_LEVEL):
    """Margin of a line past its on level: positive while the switches on it conduct.

    An nmos line conducts above on_level, a pmos line below reference minus on_level, so each is
    judged against the rail that its switches can reach (vss, and vref for the pmos switches).
    """
    if kind == "nmos":
        return line - on_level
    if kind == "pmos":
        return reference - on_level - line
    raise MeasureError(f"a line is nmos or pmos, not {kind}")


def non_overlap(time, restore, supply, reference, phases, on_level=ON_LEVEL):
    """(edge, off, on) of every restore edge, in s.

    phases maps 'a', which is on while restore is high, and 'b' to {line name: (kind, waveform)}.
    At each edge, off is the last moment at which a line of the phase going off stops conducting
    before the next edge, and on the first moment at which a line of the other phase conducts.
    A line that conducts when the next edge comes, or a phase that never comes on, fails.
    """
    if set(phases) != {"a", "b"} or not all(phases[phase] for phase in "ab"):
        raise MeasureError("the phases need lines a and b")
    waves = {"restore": restore, "supply": supply, "reference": reference}
    waves.update({f"{phase}.{name}": wave for phase in "ab" for name, (_, wave) in phases[phase].items()})
    time, waves = _check(time, waves)
    edges = restore_edges(time, waves["restore"], waves["supply"])
    if not edges:
        raise MeasureError("restore has no edge")
    margins = {phase: {name: conduction(kind, waves[f"{phase}.{name}"], waves["reference"], on_level)
                       for name, (kind, _) in phases[phase].items()} for phase in "ab"}
    result = []
    for index, (edge, rising) in enumerate(edges):
        until = edges[index + 1][0] if index + 1 < len(edges) else time[-1]
        going, coming = ("b", "a") if rising else ("a", "b")
        off = edge
        for name, margin in margins[going].items():
            stops = _falling_crossings(time, margin)
            stops = stops[(stops >= edge) & (stops < until)]
            if np.interp(until, time, margin) >= 0:
                raise MeasureError(f"line {name} of phase {going} still conducts at {until:.6g} s")
            if stops.size:
                off = max(off, float(stops[-1]))
        on = None
        for name, margin in margins[coming].items():
            if np.interp(edge, time, margin) >= 0:
                starts = np.array([edge])
            else:
                starts = _rising_crossings(time, margin)
                starts = starts[(starts >= edge) & (starts < until)]
            if starts.size:
                on = float(starts[0]) if on is None else min(on, float(starts[0]))
        if on is None:
            raise MeasureError(f"phase {coming} never conducts after the restore edge at {edge:.6g} s")
        result.append((float(edge), off, on))
    return result


def worst_non_overlap(edges):
    """(gap, edge) of the smallest time from the last line going off to the first coming on."""
    if not edges:
        raise MeasureError("no restore edge to judge")
    edge, off, on = min(edges, key=lambda item: item[2] - item[1])
    return on - off, edge


def instance_ports(statements, instance):
    """Subcircuit of a top-level instance and its port to node map, from a deck's statements."""
    instance = instance.lower()
    line = next((words for words in (statement.split() for statement in statements)
                 if words and words[0] == instance), None)
    if line is None:
        raise MeasureError(f"no instance {instance} at the top level")
    plain = [word for word in line[1:] if "=" not in word]
    model, nodes = plain[-1], plain[:-1]
    header = next((words for words in (statement.split() for statement in statements)
                   if len(words) > 1 and words[0] == ".subckt" and words[1] == model), None)
    if header is None:
        raise MeasureError(f"no subcircuit {model}")
    ports = [word for word in header[2:] if "=" not in word]
    if len(ports) != len(nodes):
        raise MeasureError(f"{instance}: {len(nodes)} nodes on {model}, which has {len(ports)} ports")
    return model, dict(zip(ports, ["0" if node in ("0", "gnd") else node for node in nodes]))
