"""Model of midstep-sar: capacitor mismatch, comparator noise and offset, sampling, settling and energy.

Voltages are in V, times in s, capacitances in F and energies in J unless a name says otherwise.
"""
import math

import numpy as np

from midstep.charge import Network
from midstep.measure import MeasureError
from midstep.spice_text import evaluate, read_subckt

BITS = 10
WEIGHTS = [256, 128, 64, 32, 16, 8, 4, 2, 1]
STEPPED = 5
# bit cycles through which restore stays high in four-step mode, from hold rising; the generator
# changes phase at hold and at the falling quarter that ends a cycle
RESTORE_HIGH = (1, 3, 4, 6)
BOLTZMANN = 1.380649e-23
CAP_EDGE_F_PER_UM = 0.04e-15
CAP_MATCHING_UM = 0.01
TAPS = {"v3q": 0.75, "vhalf": 0.5, "v1q": 0.25}
FOUR_STEP_WAYS = ["3q", "half", "1q", "low"]


# capacitor mismatch

def unit_capacitance(side_um, area_f_per_um2=1.5e-15, edge_f_per_um=CAP_EDGE_F_PER_UM):
    """Capacitance of one square cap_cmim unit, in F."""
    return area_f_per_um2 * side_um ** 2 + edge_f_per_um * 4 * side_um


def unit_sigma(area_um2):
    """Relative sigma of one cap_cmim instance, 1 % over the square root of its area in um2."""
    if area_um2 <= 0:
        raise MeasureError("a capacitor needs a positive area")
    return CAP_MATCHING_UM / math.sqrt(area_um2)


def weight_sigma(weight, sigma_unit):
    """Sigma of a capacitor of weight independent units, relative to one unit."""
    return math.sqrt(weight) * sigma_unit


def dnl_sigma_estimate(bits, sigma_unit):
    """Sigma of the worst (mid-scale) DNL of the two monotonic arrays, in LSB.

    Each side holds M = 2^(bits-1) units, and a side's top plate falls by the ratio of its switched
    capacitors to its own total. Code M - 1 lies between the transition of the first decision, with
    nothing switched, and that of the last decision after p has dropped its largest capacitor and n
    every capacitor below its largest. Its width is

        vref (C_msb,p / C_p - C_rest,n / C_n),  one LSB being vref / M,

    with C_rest,n the n side's capacitors b128..b1 (the dummy stays on vref). A ratio A / (A + B) of
    independent unit sums has the first-order variance (var_A B^2 + var_B A^2) / (A + B)^4, where
    var_A is A's unit count times sigma_unit^2. For side p, A = B = M/2 units, which gives
    sigma_unit^2 / (4 M), or M sigma_unit^2 / 4 in LSB^2. Side n has A = M/2 - 1 and B = M/2 + 1
    units, the same to first order, and the sides draw independently, so

        sigma_DNL = sqrt(M / 2) sigma_unit = sqrt(2^(bits-2)) sigma_unit.

    A conventional array of 2^bits units compares its MSB with all the others in one ratio and
    gives sqrt(2^bits) sigma_unit, twice this. The transitions of the second decision (codes M/2 - 1
    and 3M/2 - 1) give sqrt(3M/8) sigma_unit, and later ones less. The top-plate parasitic scales
    every transition alike and drops out of the DNL.
    """
    return math.sqrt(2 ** (bits - 2)) * sigma_unit


def draw_side(rng, sigma_unit, unit=1.0):
    """One side's capacitors b256..b1 and the dummy, each the sum of its own unit draws, in F."""
    weights = np.array(WEIGHTS + [1], dtype=float)
    return unit * (weights + np.sqrt(weights) * sigma_unit * rng.standard_normal(weights.size))


# comparator

def integrated_noise(frequency, density, integration_time):
    """Input-referred rms noise of a comparator that integrates for integration_time, in V.

    density is the input-referred noise density from .noise in V/sqrt(Hz). An integrator over T
    weights it by sinc^2(pi f T), whose noise bandwidth is 1/(2T).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise MeasureError("noise spectrum needs matching frequency and density lists")
    if np.any(np.diff(frequency) <= 0) or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise MeasureError("noise spectrum is not a rising frequency list with real densities")
    if integration_time <= 0:
        raise MeasureError("integration time must be positive")
    weight = np.sinc(frequency * integration_time) ** 2
    return float(math.sqrt(np.trapezoid(density ** 2 * weight, frequency)))


def ramp_noise_density(current_noise, input_noise):
    """Input-referred density of an integrator whose operating point moves along a ramp, in V/sqrt(Hz).

    current_noise[k] and input_noise[k] are the drain current density (A/sqrt(Hz)) and the
    input-referred density (V/sqrt(Hz)) with the drains held at the k-th of N points equally spaced
    in time. The integrated charge then has the noise sum_k S_i,k T/N against a signal
    sum_k gm_k T/N, with gm_k = current_noise[k] / input_noise[k], so the density is
    sqrt(N sum_k S_i,k) / sum_k gm_k.
    """
    current = np.atleast_2d(np.asarray(current_noise, dtype=float))
    referred = np.atleast_2d(np.asarray(input_noise, dtype=float))
    if current.shape != referred.shape or current.shape[0] < 1:
        raise MeasureError("current and input-referred noise need one row a ramp point each")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(referred))):
        raise MeasureError("noise densities must be finite")
    if np.any(referred <= 0) or np.any(current < 0):
        raise MeasureError("noise densities must be positive")
    gain = current / referred
    count = current.shape[0]
    return np.sqrt(count * np.sum(current ** 2, axis=0)) / np.sum(gain, axis=0)


def read_noise(path):
    """Frequency in Hz and input-referred density in V/sqrt(Hz) from a wrdata file of .noise."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: can't read ({error})") from None
    if table.shape[1] != 2 or table.shape[0] < 20:
        raise MeasureError(f"{path}: expected a frequency and a density column")
    return table[:, 0], table[:, 1]


def offset_at(common_mode, levels, offsets):
    """Comparator offset at each common mode, interpolated between measured levels and held at the
    nearest level outside them, in V."""
    levels = np.asarray(levels, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if levels.size < 2 or levels.size != offsets.size:
        raise MeasureError("offset against common mode needs two or more levels")
    return np.interp(common_mode, *_sorted(levels, offsets))


def _sorted(levels, values):
    order = np.argsort(levels)
    return np.asarray(levels)[order], np.asarray(values)[order]


# sampling and settling

def ktc_noise(capacitance, temperature_c):
    """rms kT/C noise on one sampled side, in V."""
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


def lag_at(level, levels, lags):
    """Sampling lag of the input way at each input level, interpolated, in s."""
    levels = np.asarray(levels, dtype=float)
    lags = np.asarray(lags, dtype=float)
    if levels.size < 2 or levels.size != lags.size:
        raise MeasureError("lag against level needs two or more levels")
    return np.interp(level, levels, lags)


def residue(step, elapsed, time_constant):
    """Part of a bottom-plate step still to settle after elapsed, in V."""
    return step * np.exp(-np.maximum(elapsed, 0.0) / time_constant)


class Timing:
    """Instants of one bit cycle from the loop bench, relative to ready rising, in s."""

    def __init__(self, bit_cycle, quarter, delay, integration):
        if min(bit_cycle, quarter, delay, integration) <= 0 or 2 * delay > bit_cycle:
            raise MeasureError("loop timing is not a bit cycle")
        self.bit_cycle = bit_cycle
        self.quarter = quarter
        self.delay = delay
        self.integration = integration

    def steps(self, stepped):
        """Start of each step of a capacitor selected at ready rising."""
        half = self.bit_cycle / 2
        if stepped:
            return [0.0, self.quarter, half, half + self.quarter]
        return [0.0]

    def decision(self, later):
        """Mid-point of the comparator's integration, later bit cycles after the next one."""
        return self.bit_cycle / 2 + self.delay + self.integration / 2 + later * self.bit_cycle


def settling_matrix(timing, time_constants, vref, four_step=True):
    """Residue on each capacitor's bottom plate at every later decision, in V.

    time_constants[k] lists the time constant of each step of capacitor k. Entry [k, j] is the
    residue of the capacitor selected by decision k when decision j is made. Each step hands the plate
    to a new way, so what the previous way left unsettled decays from then on with the new way's
    time constant: e_n = (e_(n-1)(s_n) + step) exp(-(t - s_n) / tau_n) for s_n <= t.
    """
    count = len(WEIGHTS)
    matrix = np.zeros((count, BITS))
    for k in range(count):
        stepped = four_step and k < STEPPED
        starts = timing.steps(stepped)
        size = vref / 4 if stepped else vref
        if len(time_constants[k]) != len(starts):
            raise MeasureError(f"capacitor {k} needs {len(starts)} time constants")
        for j in range(k + 1, BITS):
            instant = timing.decision(j - k - 1)
            left = 0.0
            ends = starts[1:] + [instant]
            for start, end, tau in zip(starts, ends, time_constants[k]):
                left = residue(size + left, end - start, tau)
            matrix[k, j] = left
    return matrix


# conversion with errors

class ErrorModel:
    """Block parameters that the conversion model needs, at one corner."""

    def __init__(self, vref, sigma_unit, top_parasitic, noise, offset_levels, offsets, lag_levels,
                 lags, settling, temperature_c, unit=1e-13, noise_levels=None):
        self.vref = vref
        self.sigma_unit = sigma_unit
        self.top_parasitic = top_parasitic
        self.noise = np.atleast_1d(np.asarray(noise, dtype=float))
        self.noise_levels = (np.atleast_1d(np.asarray(noise_levels, dtype=float))
                             if noise_levels is not None else np.array([vref / 2]))
        if self.noise.size != self.noise_levels.size:
            raise MeasureError("noise needs one value a common-mode level")
        self.offset_levels = np.asarray(offset_levels, dtype=float)
        self.offsets = np.asarray(offsets, dtype=float)
        self.lag_levels = np.asarray(lag_levels, dtype=float)
        self.lags = np.asarray(lags, dtype=float)
        self.settling = np.asarray(settling, dtype=float)
        self.temperature_c = temperature_c
        self.unit = unit


def convert(vinp, vinn, sides, params, rng, offsets=None):
    """Codes of sampled inputs (per side, in V) for one draw of both arrays.

    sides maps 'p' and 'n' to capacitor arrays from draw_side. offsets holds one offset a common
    mode level (defaults to params.offsets). Noise comes from rng.
    """
    vinp = np.asarray(vinp, dtype=float)
    vinn = np.asarray(vinn, dtype=float)
    offsets = params.offsets if offsets is None else np.asarray(offsets, dtype=float)
    vref = params.vref
    top = {}
    scale = {}
    for side, level in (("p", vinp), ("n", vinn)):
        caps = sides[side]
        total = caps.sum() + params.top_parasitic
        scale[side] = caps / total
        noise = rng.standard_normal(level.size) * ktc_noise(total, params.temperature_c)
        top[side] = caps.sum() / total * (vref - level - noise)
    switched = {side: np.zeros((level.size, len(WEIGHTS)), dtype=bool) for side in "pn"}
    code = np.zeros(vinp.size, dtype=int)
    for j in range(BITS):
        unsettled = {side: switched[side] @ (params.settling[:, j] * scale[side][:len(WEIGHTS)])
                     for side in "pn"}
        actual = {side: top[side] + unsettled[side] for side in "pn"}
        common = (actual["p"] + actual["n"]) / 2
        threshold = offset_at(common, params.offset_levels, offsets)
        sigma = np.interp(common, *_sorted(params.noise_levels, params.noise))
        threshold = threshold + rng.standard_normal(vinp.size) * sigma
        p_higher = actual["p"] - actual["n"] > threshold
        code = code * 2 + (~p_higher).astype(int)
        if j < len(WEIGHTS):
            for side, mask in (("p", p_higher), ("n", ~p_higher)):
                top[side] = top[side] - mask * scale[side][j] * vref
                switched[side][:, j] = mask
    return code


def sampled_sine(count, cycles, amplitude, vref, frequency, params):
    """Each side's input at every sampling instant, with the input way's level-dependent lag."""
    instants = np.arange(count) / frequency

    def side(sign, at):
        return vref / 2 + sign * amplitude / 2 * np.sin(2 * np.pi * cycles * at * frequency / count)

    result = []
    for sign in (1, -1):
        level = side(sign, instants)
        lag = lag_at(level, params.lag_levels, params.lags)
        result.append(side(sign, instants - lag + np.mean(params.lags)))
    return result


def sndr_record(params, seeds=range(1, 21), count=4096, cycles=2039, rate=125e3, dbfs=-0.5,
                offset_sets=None):
    """SNDR of a coherent sine record for each seeded mismatch draw, in dB, with the lowest draw's codes.

    Each seed draws both arrays and the noise. offset_sets lists offset-against-common-mode curves,
    one a comparator seed, and a draw takes curve seed mod their count.
    """
    from midstep.spectrum import sndr_db

    seeds = list(seeds)
    if not seeds:
        raise MeasureError("an SNDR record needs one or more seeds")
    amplitude = params.vref * 10 ** (dbfs / 20)
    vinp, vinn = sampled_sine(count, cycles, amplitude, params.vref, rate, params)
    figures = []
    worst = None
    for seed in seeds:
        rng = np.random.default_rng(seed)
        sides = {side: draw_side(rng, params.sigma_unit, params.unit) for side in "pn"}
        offsets = None if offset_sets is None else offset_sets[seed % len(offset_sets)]
        codes = convert(vinp, vinn, sides, params, rng, offsets)
        figure = sndr_db(codes, cycles)
        figures.append(figure)
        if worst is None or figure < worst[0]:
            worst = (figure, codes)
    return np.array(figures), worst[1]


def transition_levels(sides, vref, top_parasitic=0.0):
    """Differential input of every code transition 1..1023 for one draw, with an ideal comparator, in V.

    The transition into code c+1 is made by the first decision at which c and c+1 differ, after
    the capacitors of their common leading bits have been switched.
    """
    totals = {side: sides[side].sum() + top_parasitic for side in "pn"}
    gain = {side: sides[side].sum() / totals[side] for side in "pn"}
    levels = np.zeros(2 ** BITS - 1)
    for code in range(2 ** BITS - 1):
        upper = code + 1
        j = BITS - 1 - int(math.floor(math.log2(code ^ upper)))
        drop = {"p": 0.0, "n": 0.0}
        for bit in range(j):
            value = (upper >> (BITS - 1 - bit)) & 1
            side = "n" if value else "p"
            drop[side] += sides[side][bit] * vref / totals[side]
        # top_p - top_n = gain_p (vref - vcm - v/2) - drop_p - gain_n (vref - vcm + v/2) + drop_n
        common = (gain["p"] - gain["n"]) * vref / 2 - drop["p"] + drop["n"]
        levels[code] = common / ((gain["p"] + gain["n"]) / 2)
    return levels


# energy of the charge network as built

def device_capacitances(charges, vdd, short, long, junctions, width=10.0):
    """Gate and junction capacitances of one MOS type from the charge that full swings draw.

    charges holds gate_short and gate_long (width um wide at lengths short and long, in um) and one
    drain charge a junction of junctions (label: (area in um2, perimeter in um)), labels '1', '2'
    and '3', where '1' and '2' share a perimeter and '2' and '3' an area. Returns F/um2 and F/um.
    """
    short_c = charges["gate_short"] / vdd
    long_c = charges["gate_long"] / vdd
    gate_area = (long_c - short_c) / (width * (long - short))
    gate_edge = short_c / width - short * gate_area
    drain = {label: charges[f"junction_{label}"] / vdd for label in ("1", "2", "3")}
    junction_area = (drain["1"] - drain["2"]) / (junctions["1"][0] - junctions["2"][0])
    junction_perimeter = (drain["3"] - drain["2"]) / (junctions["3"][1] - junctions["2"][1])
    entry = dict(gate_area=gate_area, gate_edge=gate_edge, junction_area=junction_area,
                 junction_perimeter=junction_perimeter)
    # the edge term of an extracted device (pre_layout=0) can fall below zero, because the kit
    # shortens its charge length and leaves its overlap to the wiring; its gate stays positive
    positive = (gate_area, short_c, junction_area, junction_perimeter)
    if min(positive) <= 0 or not all(math.isfinite(value) for value in entry.values()):
        raise MeasureError(f"the device charges give no capacitance: {entry}")
    return entry


def channel_charges(charges, vdd, vref, width, lengths, levels, pmos):
    """Overlap, oxide and channel charges of one MOS type from the gate charges of the device run.

    charges holds short_k and long_k, the charge that the gate of a device width um wide at the two
    lengths (um) draws as it swings from off to on with its drain and source held at channel level
    k (0 on the type's rail, k >= 1 at levels[k-1] * vref), and half, the long device's rail swing
    to vdd/2. At each level a device of length L draws W (L area_k + edge_k) when it turns on.
    overlap is edge_k at the level where the channel never conducts (vref for nmos, the lowest
    level for pmos): the gate's overlap and fringe to its drain and source, in F/um. The rest is
    the conducting channel's charge. Returns overlap, oxide (F/um2, from the long device's channel
    between vdd/2 and vdd), on (the gate's on level), swing (vdd) and channel, a list of (level in V, area_k in C/um2,
    edge_k in C/um) whose charges are negative for pmos, the rail first.
    """
    short, long = lengths
    sign = -1.0 if pmos else 1.0
    table = []
    for index, level in enumerate([vdd if pmos else 0.0] + [level * vref for level in levels]):
        area = (charges[f"long_{index}"] - charges[f"short_{index}"]) / (width * (long - short))
        edge = charges[f"short_{index}"] / width - short * area
        table.append((level, sign * area, sign * edge))
    blocked = min(table, key=lambda row: row[0]) if pmos else max(table, key=lambda row: row[0])
    overlap = max(0.0, sign * blocked[2]) / vdd
    oxide = (charges["long_0"] - charges["half"] - overlap * width * vdd / 2) / (vdd / 2) / (width * long)
    values = [overlap, oxide] + [value for row in table for value in row[1:]]
    if not all(math.isfinite(value) for value in values) or oxide <= 0:
        raise MeasureError(f"the device charges give no oxide capacitance: {oxide}")
    return {"overlap": overlap, "oxide": oxide, "on": 0.0 if pmos else vdd, "swing": vdd,
            "channel": table}


class Devices:
    """Capacitances and channel charges of the kit's MOS devices at one corner, from the device runs.

    Each type maps to gate_area (F/um2), gate_edge (F/um of width), junction_area (F/um2) and
    junction_perimeter (F/um), and to oxide, on and channel from channel_charges. extracted holds
    the same for devices with pre_layout=0, whose overlap and fringe the extracted wiring carries;
    they are found as TYPE/extracted.
    """

    TYPES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")

    def __init__(self, table, extracted=None):
        self.table = {}
        for suffix, entries in (("", table), ("/extracted", extracted)):
            if entries is None:
                continue
            for kind in self.TYPES:
                if kind not in entries:
                    raise MeasureError(f"no capacitances for {kind}{suffix}")
                self.table[kind + suffix] = entries[kind]

    def kind(self, model, values, parameters):
        """Table key of a device line: its model, and whether it was drawn with pre_layout=0."""
        drawn = "pre_layout" in values and evaluate(values["pre_layout"], parameters) == 0
        key = f"{model}/extracted" if drawn else model
        if key not in self.table:
            raise MeasureError(f"no capacitances for {key}")
        return key

    def gate(self, kind, width, length):
        """Gate capacitance of a device whose channel sits on its rail, in F."""
        entry = self.table[kind]
        return width * 1e6 * (length * 1e6 * entry["gate_area"] + entry["gate_edge"])

    def junction(self, kind, area, perimeter):
        entry = self.table[kind]
        return area * 1e12 * entry["junction_area"] + perimeter * 1e6 * entry["junction_perimeter"]

    def edge(self, kind, width):
        """Overlap and fringe capacitance of a gate to its drain and source together, in F."""
        return width * 1e6 * self.table[kind]["overlap"]

    def channel(self, kind, width, length):
        """Capacitance between a conducting channel and its gate, in F."""
        return width * 1e6 * length * 1e6 * self.table[kind]["oxide"]

    def offset(self, kind, width, length, level):
        """Gate-channel voltage at which a conducting channel of this device holds no charge, in V.

        The gate charge of a conducting channel is C_ox W L (v_gate - v_channel - offset), which
        at the type's on level and the channel's level is the device run's charge less the overlap.
        """
        entry = self.table[kind]
        rows = sorted(entry["channel"])
        levels = [row[0] for row in rows]
        area = np.interp(level, levels, [row[1] for row in rows])
        edge = np.interp(level, levels, [row[2] for row in rows])
        sign = 1.0 if entry["on"] > 0 else -1.0
        charge = width * 1e6 * (length * 1e6 * area + edge - sign * entry["overlap"] * entry["swing"])
        return entry["on"] - level - charge / self.channel(kind, width, length)


class ChannelNetwork(Network):
    """A charge network whose MOS channels hold charge only while they conduct.

    A conducting channel is a capacitor between its gate and its channel whose gate charge is
    farad (v_gate - v_channel - offset). A channel that turns on draws that charge from the groups
    of its gate and its channel, and one that turns off hands it back to them.
    """

    def __init__(self):
        super().__init__()
        self.channels = []

    def with_channels(self, channels):
        """Capacitance matrix and offset charges with the given conducting channels."""
        matrix = self.matrix().copy()
        offset = np.zeros(len(self.index))
        for gate, channel, farad, shift in channels:
            first, second = self.index[gate], self.index[channel]
            matrix[first, first] += farad
            matrix[second, second] += farad
            matrix[first, second] -= farad
            matrix[second, first] -= farad
            offset[first] += farad * shift
            offset[second] -= farad * shift
        return matrix, offset

    def settle(self, links, channels=()):
        """Close links with the given channels conducting, settle completely and book each source."""
        self.settle_between(links, self.with_channels(self.channels), self.with_channels(channels))
        self.channels = list(channels)


class Circuit:
    """The arrays, bottom switches, top-plate loads and step generator as one charge network."""

    def __init__(self, netlists, devices, vref, vdd, ideal_taps, cap_area):
        self.network = ChannelNetwork()
        self.devices = devices
        self.cap_area = cap_area
        self.vref = vref
        self.vdd = vdd
        self.switches = []
        self.instances = []
        self.netlists = netlists
        network = self.network
        for name, volts in (("vss", 0.0), ("vref", vref), ("vddd", vdd), ("logic_high", vdd),
                            ("logic_low", 0.0), ("vinp", vref / 2), ("vinn", vref / 2)):
            network.source(name, volts)
        self.ideal_taps = ideal_taps
        if ideal_taps:
            for tap, fraction in TAPS.items():
                network.source(tap, fraction * vref)
        for side in "pn":
            ports = ["top", "in", "boost", "vref", "v3q", "vhalf", "v1q", "vddd", "vss"]
            mapping = {port: port for port in ports}
            mapping.update(top=f"{side}top", boost=f"{side}boost", **{"in": f"vin{side}"})
            ports_all = read_subckt(self.text("dac_side"), "dac_side")[0]
            for port in ports_all:
                mapping.setdefault(port, f"{side}.{port}")
            self.flatten("dac_side", mapping, f"{side}.", {})
        for cell, inputs in (("comparator", ("inp", "inn")), ("sample_switch", ("topp", "topn"))):
            self.top_loads(cell, dict(zip(inputs, ("ptop", "ntop"))))
        if not ideal_taps:
            ports = read_subckt(self.text("step_generator"), "step_generator")[0]
            mapping = dict(zip(ports, ["vref", "v3q", "vhalf", "v1q", "restore", "vddd", "vss"]))
            self.flatten("step_generator", mapping, "gen.", {})
        for node in list(network.index):
            network.capacitor(node, "vss", 1e-18)

    def text(self, cell):
        for text in self.netlists.values():
            if f".subckt {cell} " in text:
                return text
        raise MeasureError(f"no netlist holds subcircuit {cell}")

    def flatten(self, cell, mapping, prefix, overrides):
        ports, elements, defaults = read_subckt(self.text(cell), cell)
        parameters = dict(defaults)
        parameters.update(overrides)
        self.instances.append((cell, prefix, mapping, parameters))

        def node(name):
            return mapping.get(name, prefix + name)

        for instance, nodes, model, values in elements:
            if model is None:
                self.network.capacitor(node(nodes[0]), node(nodes[1]), values["value"])
            elif model == "cap_cmim":
                width = evaluate(values["w"], parameters) * 1e6
                length = evaluate(values["l"], parameters) * 1e6
                farad = self.cap_area * width * length + CAP_EDGE_F_PER_UM * 2 * (width + length)
                self.network.capacitor(node(nodes[0]), node(nodes[1]), farad)
            elif model.startswith("sg13_"):
                self.mos(model, [node(item) for item in nodes], values, parameters)
            elif model in ("rhigh", "rppd", "rsil"):
                continue
            else:
                child_ports = read_subckt(self.text(model), model)[0]
                child = {port: node(outer) for port, outer in zip(child_ports, nodes)}
                self.flatten(model, child, f"{prefix}{instance}.", values)

    def mos(self, model, nodes, values, parameters):
        drain, gate, source, bulk = nodes
        model = self.devices.kind(model, values, parameters)
        width = evaluate(values["w"], parameters)
        length = evaluate(values["l"], parameters)
        edge = self.devices.edge(model, width)
        network = self.network
        network.capacitor(gate, drain, edge / 2)
        network.capacitor(gate, source, edge / 2)
        for terminal, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            if area in values:
                farad = self.devices.junction(model, evaluate(values[area], parameters),
                                              evaluate(values[perimeter], parameters))
                network.capacitor(terminal, bulk, farad)
        self.switches.append((drain, source, gate, "pmos" in model, model, width, length))

    def top_loads(self, cell, inputs):
        """Gate and junction loads of a cell's devices on the top plates, to vss."""
        _, elements, parameters = read_subckt(self.text(cell), cell)
        for _, nodes, model, values in elements:
            if model is None:
                for first, second in (nodes, nodes[::-1]):
                    if first in inputs and second not in inputs:
                        self.network.capacitor(inputs[first], "vss", values["value"])
                continue
            if not model.startswith("sg13_"):
                continue
            model = self.devices.kind(model, values, parameters)
            width = evaluate(values["w"], parameters)
            length = evaluate(values["l"], parameters)
            for index, name in enumerate(nodes):
                if name not in inputs:
                    continue
                if index == 1:
                    farad = self.devices.gate(model, width, length)
                elif index in (0, 2) and "ad" in values:
                    key = ("ad", "pd") if index == 0 else ("as", "ps")
                    farad = self.devices.junction(model, evaluate(values[key[0]], parameters),
                                                  evaluate(values[key[1]], parameters))
                else:
                    continue
                self.network.capacitor(inputs[name], "vss", farad)

    def top_parasitic(self, side):
        """Capacitance on a top plate other than its array's capacitors, in F."""
        top = self.network.index[f"{side}top"]
        names = {index: name for name, index in self.network.index.items()}
        total = 0.0
        for first, second, farad in self.network.capacitors:
            if top in (first, second):
                other = names[second if first == top else first]
                if not other.startswith(f"{side}.b"):
                    total += farad
        return total

    def levels(self, ways, phase, sampling):
        """Logic level of every gate node for capacitor ways per side, generator phase and sampling."""
        level = {"vddd": True, "vss": False}
        for cell, prefix, mapping, _ in self.instances:
            def node(name):
                return mapping.get(name, prefix + name)
            if cell.startswith("bottom_switch"):
                side = prefix[0]
                weight = prefix.split(".")[1]
                way = ways[side][weight]
                local = {
                    "boost": way == "in", "en_ref": way == "ref", "en_3q": way == "3q",
                    "en_half": way == "half", "en_1q_n": way != "1q", "en_low_n": way != "low",
                }
                local.update(gref=not local["en_ref"], g3q=not local["en_3q"],
                             ghalfp=not local["en_half"], ghalfn=local["en_half"],
                             g1q=not local["en_1q_n"], glow=not local["en_low_n"])
                for name, value in local.items():
                    if node(name) not in ("vddd", "vss"):
                        level[node(name)] = value
            elif cell == "step_generator":
                on = phase == "a"
                local = {"restore": on, "restore_b": not on, "restore_t": on, "phase_a": on,
                         "phase_b": not on, "pline_a": not on, "nline_a": on, "pline_b": on,
                         "nline_b": not on, "gate_a": on, "gate_b": not on}
                for name, value in local.items():
                    level[node(name)] = value
        for side in "pn":
            level[f"{side}boost"] = sampling
        return level

    def settle(self, ways, phase, sampling):
        level = self.levels(ways, phase, sampling)
        links = []
        conducting = []
        for switch in self.switches:
            drain, source, gate, pmos = switch[:4]
            if gate not in level:
                raise MeasureError(f"no logic level for gate node {gate}")
            if level[gate] != pmos:
                links.append((drain, source))
                conducting.append(switch)
        for node, value in level.items():
            if node in self.network.index and node not in ("vddd", "vss") and not self.driven(node):
                links.append((node, "logic_high" if value else "logic_low"))
        if sampling:
            links += [("ptop", "vss"), ("ntop", "vss")]
        self.network.settle(links, self.channels(links, conducting))

    def channels(self, links, conducting):
        """Gate, channel, capacitance and offset of each conducting channel after links close.

        A channel's level is that of the source its group is held to, else its drain's voltage
        before the event.
        """
        network = self.network
        label = network.groups(links)
        held = {label[network.index[name]]: volts for name, volts in network.sources.items()}
        result = []
        for drain, _, gate, _, model, width, length in conducting:
            level = held.get(label[network.index[drain]], network.v(drain))
            result.append((gate, drain, self.devices.channel(model, width, length),
                           self.devices.offset(model, width, length, level)))
        return result

    def driven(self, node):
        """Nodes whose level comes from the circuit's own drivers rather than from the logic."""
        if node.startswith("gen."):
            return node != "gen.restore"
        for cell, prefix, mapping, _ in self.instances:
            if cell.startswith("bottom_switch") and node.startswith(prefix):
                return True
        return False


def switch_names():
    """Instance names of a side's bottom switches, b256 first, then the dummy."""
    return [f"xsw{index}" for index in range(8, -1, -1)] + ["xswd"]


def conversion_events(code, four_step):
    """Capacitor ways and generator phase of every event of one conversion of code.

    Each event is (ways, phase, sampling); ways maps side to {switch: way}.
    """
    names = switch_names()
    ways = {side: {name: "in" for name in names} for side in "pn"}
    def phase_of(cycle):
        return "a" if four_step and cycle in RESTORE_HIGH else "b"

    events = [(_copy(ways), "b", True)]
    for side in "pn":
        for name in names:
            ways[side][name] = "ref"
    events.append((_copy(ways), phase_of(1), False))
    for j in range(BITS):
        bit = (code >> (BITS - 1 - j)) & 1
        higher = "n" if bit else "p"
        if j < len(WEIGHTS) and four_step and j < STEPPED:
            steps = ["3q", "half", "1q", "low"]
        elif j < len(WEIGHTS):
            steps = ["low", None]
        else:
            steps = [None, None]
        phase = events[-1][1]
        for index, way in enumerate(steps):
            if way is not None:
                ways[higher][names[j]] = way
            # the last event of a cycle is its falling quarter, where the pointer moves
            if index == len(steps) - 1:
                phase = phase_of(j + 2)
            events.append((_copy(ways), phase, False))
    return events


def _copy(ways):
    return {side: dict(names) for side, names in ways.items()}


def idle_energy(vref_current, vddd_current, tap_currents, vref, vdd, period):
    """Energy that vref and vddd deliver between conversions over one sample period, in J.

    vref_current and vddd_current are the supplies' idle currents with the generator waiting, and
    tap_currents the currents that the arrays draw from each tap (A). The generator refills each tap
    during the next restore cycles, and its fixed ratios take the charge Q at a tap of level V as
    Q V / vref from vref, so a tap costs V Q whatever its losses in the switches.
    """
    if period <= 0 or vref <= 0 or vdd <= 0:
        raise MeasureError("period and supplies must be positive")
    if set(tap_currents) != set(TAPS):
        raise MeasureError(f"idle currents needed for the taps {', '.join(TAPS)}")
    refill = sum(TAPS[tap] * vref * current for tap, current in tap_currents.items())
    return {"vref": period * (vref * vref_current + refill), "vddd": period * vdd * vddd_current}


def conversion_energy(circuit, codes, vref, four_step=True):
    """Energy that vref, vddd and each ideal tap deliver in each conversion of codes, in J."""
    network = circuit.network
    results = []
    for code in codes:
        vdiff = (code + 0.5 - 2 ** (BITS - 1)) / 2 ** (BITS - 1) * vref
        network.sources["vinp"] = vref / 2 + vdiff / 2
        network.sources["vinn"] = vref / 2 - vdiff / 2
        network.reset_books()
        for ways, phase, sampling in conversion_events(code, four_step):
            circuit.settle(ways, phase, sampling)
        energy = {name: network.energy[name] for name in ("vref", "vddd")}
        energy["taps"] = sum(network.energy.get(tap, 0.0) for tap in TAPS) if circuit.ideal_taps else 0.0
        energy["levels"] = {tap: network.v(tap) for tap in TAPS}
        results.append(energy)
    return results


def power_up(circuit):
    """Every node at 0 V, then the supplies on with the generator in phase b and the arrays sampling."""
    network = circuit.network
    network.voltage[:] = 0.0
    network.channels = []
    names = switch_names()
    ways = {side: {name: "in" for name in names} for side in "pn"}
    circuit.settle(ways, "b", True)
    network.reset_books()
