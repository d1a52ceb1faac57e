"""Measurements on simulated waveforms: codes, endpoint fit, energy and end-of-conversion margin."""
import math

import numpy as np

BITS = 10
FULL_CODE = 1 << BITS


class MeasureError(ValueError):
    """Raised when a waveform or a list of results can't be measured."""


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name}: not numeric ({error})") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name}: expected a non-empty list of numbers")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    return array


def code_centre(code, vref):
    """Differential input (inp - inn) at the centre of an offset-binary code."""
    if not 0 <= code < FULL_CODE:
        raise MeasureError(f"code {code} outside 0..{FULL_CODE - 1}")
    return (code + 0.5 - FULL_CODE / 2) / (FULL_CODE / 2) * vref


def ideal_code(vdiff, vref):
    """Offset-binary code of a differential input, full scale from -vref to +vref."""
    if vref <= 0:
        raise MeasureError("vref must be positive")
    code = math.floor((vdiff / vref + 1.0) * FULL_CODE / 2)
    return min(max(code, 0), FULL_CODE - 1)


def edges(time, signal, threshold, rising=True):
    """Times at which signal crosses threshold in one direction, linearly interpolated."""
    time = _array(time, "time")
    signal = _array(signal, "signal")
    if time.size != signal.size:
        raise MeasureError("time and signal differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    above = signal > threshold
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample_at(time, signal, instants):
    """Signal values at the given instants, linearly interpolated."""
    time = _array(time, "time")
    signal = _array(signal, "signal")
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise MeasureError("an instant lies outside the simulated time")
    return np.interp(instants, time, signal)


def codes_on_edges(time, bits, eoc, threshold):
    """Codes read on each rising edge of eoc; bits is a list of waveforms, MSB first."""
    if len(bits) != BITS:
        raise MeasureError(f"expected {BITS} code bits, got {len(bits)}")
    instants = edges(time, eoc, threshold, rising=True)
    codes = np.zeros(instants.size, dtype=int)
    for bit in bits:
        codes = codes * 2 + (sample_at(time, bit, instants) > threshold)
    return instants, codes


def endpoint_errors(levels, codes):
    """Distance of each code from the straight line through the first and last points, in LSB."""
    levels = _array(levels, "levels")
    codes = _array(codes, "codes")
    if levels.size != codes.size:
        raise MeasureError("levels and codes differ in length")
    if levels.size < 3:
        raise MeasureError("an endpoint fit needs at least three points")
    order = np.argsort(levels)
    levels, codes = levels[order], codes[order]
    if levels[-1] == levels[0]:
        raise MeasureError("the levels are all equal")
    slope = (codes[-1] - codes[0]) / (levels[-1] - levels[0])
    return codes - (codes[0] + slope * (levels - levels[0]))


def worst_magnitude(values):
    """The entry of largest magnitude, with its sign."""
    values = _array(values, "values")
    return float(values[np.argmax(np.abs(values))])


def energy_per_period(time, voltage, current, start, period, count):
    """Mean energy delivered by a source over count whole periods from start.

    current is the source's own branch current as ngspice reports it (positive into the
    positive terminal), so a source that delivers power has a negative current.
    """
    time = _array(time, "time")
    voltage = _array(voltage, "voltage")
    current = _array(current, "current")
    if not (time.size == voltage.size == current.size):
        raise MeasureError("time, voltage and current differ in length")
    if period <= 0 or count < 1:
        raise MeasureError("period and count must be positive")
    stop = start + period * count
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasureError(f"{count} periods from {start} s run past the simulated time")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    power = -np.interp(grid, time, voltage) * np.interp(grid, time, current)
    return float(np.trapezoid(power, grid)) / count


def eoc_margins(time, eoc, sample, threshold):
    """Time from each rising edge of eoc to the next rising edge of sample."""
    eoc_rise = edges(time, eoc, threshold, rising=True)
    sample_rise = edges(time, sample, threshold, rising=True)
    margins = []
    for instant in eoc_rise:
        later = sample_rise[sample_rise > instant]
        if later.size == 0:
            continue
        margins.append(later[0] - instant)
    if not margins:
        raise MeasureError("no end of conversion is followed by a sampling edge")
    return np.asarray(margins)


def code_leads(time, bits, eoc, sample, threshold):
    """Time by which the code bits settle before each rising edge of eoc.

    For each eoc edge, the lead is measured from the last crossing of any code bit (either
    direction) between the falling sampling edges before and after it, so a code that moves after
    eoc gives a negative lead. A conversion in which no bit moved gives no lead, because its code
    equals the one before; if no conversion gives one, that is an error.
    """
    if len(bits) != BITS:
        raise MeasureError(f"expected {BITS} code bits, got {len(bits)}")
    eoc_rise = edges(time, eoc, threshold, rising=True)
    sample_fall = edges(time, sample, threshold, rising=False)
    crossings = np.sort(np.concatenate(
        [edges(time, bit, threshold, rising=direction) for bit in bits for direction in (True, False)]))
    leads = []
    for instant in eoc_rise:
        earlier = sample_fall[sample_fall < instant]
        if earlier.size == 0:
            raise MeasureError(f"eoc at {instant:.3e} s follows no sampling edge")
        later = sample_fall[sample_fall > instant]
        stop = later[0] if later.size else np.inf
        moved = crossings[(crossings > earlier[-1]) & (crossings < stop)]
        if moved.size:
            leads.append(instant - moved[-1])
    if not leads:
        raise MeasureError("no code bit moved before any end of conversion")
    return np.asarray(leads)


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with the given vector names, as a dict.

    wrdata writes a time column before every vector; the first is kept as 'time'.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: can't read ({error})") from None
    if table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns, expected {2 * len(names)}")
    if table.shape[0] < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    columns = {"time": table[:, 0]}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    return columns


COSIM_AHEAD = "XSPICE time is behind vtime:"


def cosim_ahead(log_text):
    """(analog time, logic time) of every d_cosim report that the logic ran past an accepted step."""
    lines = log_text.splitlines()
    reports = []
    for index, line in enumerate(lines):
        if COSIM_AHEAD not in line:
            continue
        try:
            analog_word, analog = lines[index + 1].split()
            logic_word, logic = lines[index + 2].split()
            if (analog_word, logic_word) != ("XSPICE", "Cosim"):
                raise ValueError(lines[index + 1])
            reports.append((float(analog), float(logic)))
        except (IndexError, ValueError):
            raise MeasureError(f"log line {index + 1}: unreadable d_cosim time report") from None
    return reports


def bridge_events(time, inputs, threshold, rise_delay, fall_delay):
    """Times at which an adc_bridge hands each input's edges to the logic, in s, sorted.

    The bridge compares every accepted time point with the threshold and schedules the digital edge
    its delay after the first point on the new side, with no interpolation.
    """
    time = _array(time, "time")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    events = []
    for name, signal in inputs.items():
        signal = _array(signal, name)
        if signal.size != time.size:
            raise MeasureError(f"time and {name} differ in length")
        above = signal > threshold
        index = np.nonzero(above[1:] != above[:-1])[0] + 1
        events.extend(np.where(above[index], time[index] + rise_delay, time[index] + fall_delay))
    return np.sort(np.asarray(events, dtype=float))


def cosim_ahead_unexplained(reports, events, tolerance=1e-12):
    """Reports whose logic time is no input edge that the bridges took from an accepted time point.

    d_cosim runs the logic to the time of a pending input event. Where ngspice then rejects the analog
    step and accepts a shorter one, the logic is left ahead, at that event's time. If the event came
    from an accepted point (events from bridge_events), the logic acted on an input edge that the
    accepted solution holds, at the time that the bridge gives it, and the report is explained.
    """
    events = np.asarray(events, dtype=float)
    unexplained = []
    for analog, logic in reports:
        if logic < analog:
            raise MeasureError(f"d_cosim report at {analog:.6e} s has the logic behind the analog time")
        near = events[(events > analog) & (np.abs(events - logic) <= tolerance)]
        if near.size == 0:
            unexplained.append((analog, logic))
    return unexplained
