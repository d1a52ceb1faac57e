#!/usr/bin/env python3
"""Model of errors, noise and energy, with the block runs that give its parameters at one corner.

Usage: model.py [--settling | --records]
"""
import os
import pathlib
import re
import subprocess
import sys
import time

# one BLAS thread, as each ngspice run has one; on these small systems more threads only add CPU time
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from midstep import model  # noqa: E402
from midstep.measure import MeasureError, codes_on_edges, energy_per_period, read_wrdata  # noqa: E402
from midstep.spectrum import histogram_linearity, linearity, spectrum_dbfs  # noqa: E402
from midstep.spice_text import (  # noqa: E402
    cap_area_density, deck_parameters, mismatch_header, read_figures, read_subckt, staircase_deck)

BENCHES = ROOT / "benches"
PERIOD = 8e-6
FIRST_SAMPLE = 1e-6
SUPPLY_RAMP = 0.2e-6
# a settling conversion that fills the tanks from power-up, then codes spread over the range
CODES = [512, 160, 480, 864]
SETTLING = 1
OFFSET_SEEDS = [11, 12, 13, 14]
OFFSET_DIVIDERS = [2, 4, 8, 16, 32]
NOISE_DIVIDERS = [2, 32]
LAG_LEVELS = [0.1, 0.3, 0.5, 0.7, 0.9]
SNDR_SEEDS = range(1, 21)
DNL_DRAWS = 100
TABLE_CODES = list(range(16, 1024, 32))
# independent runs go two at a time
PARALLEL = 2
CONVERSION_WAVES = ["i(vvref)", "i(vvddd)", "v(vref_s)", "v(vddd_s)", "v(eoc)"] + [
    f"v(code{bit})" for bit in range(9, -1, -1)] + ["v(xadc.v3q)", "v(xadc.vhalf)", "v(xadc.v1q)"]
CONVERSION_NAMES = ["i_vref", "i_vddd", "v_vref", "v_vddd", "eoc"] + [
    f"code{bit}" for bit in range(9, -1, -1)] + ["v3q", "vhalf", "v1q"]


def conversion_deck(header, netlist, top, vref):
    return staircase_deck("midstep-sar model bench, four-step conversions on transistors", header,
                          netlist, top, vref, False, CODES, (FIRST_SAMPLE, PERIOD, SUPPLY_RAMP), "5n",
                          CONVERSION_WAVES, "conversions.dat")


DEVICE_TYPES = {"sg13_lv_nmos": "lshort_lv", "sg13_lv_pmos": "lshort_lv", "sg13_hv_nmos": "lshort_hvn",
                "sg13_hv_pmos": "lshort_hvp"}
DEVICE_DECK = ROOT / "benches" / "model_devices.sp"


def device_names():
    """Figures that the device deck prints, one a measured charge."""
    names = []
    for kind in DEVICE_TYPES:
        tag = kind.split("_", 1)[1]
        names += [f"q_g_{tag}_{label}" for label in ("short", "long", "half")]
        names += [f"q_{length}_{tag}_{level}" for length in "sc" for level in range(1, 5)]
        names += [f"q_j_{tag}_{junction}" for junction in range(1, 4)]
    return names


def device_table(figures, vdd, vref):
    """Capacitances and channel charges of each MOS type from the device run's charges."""
    geometry = deck_parameters(DEVICE_DECK.read_text())
    um = {key: value * 1e6 for key, value in geometry.items() if key.startswith(("l", "width", "perimeter"))}
    junctions = {label: (geometry[f"area{label}"] * 1e12, um[f"perimeter{label}"]) for label in "123"}
    levels = [geometry[f"level{index}"] for index in range(1, 5)]
    table = {}
    for kind, short in DEVICE_TYPES.items():
        tag = kind.split("_", 1)[1]
        charges = {"gate_short": figures[f"q_g_{tag}_short"], "gate_long": figures[f"q_g_{tag}_long"]}
        charges.update({f"junction_{label}": figures[f"q_j_{tag}_{label}"] for label in junctions})
        entry = model.device_capacitances(charges, vdd, um[short], um["llong"], junctions, um["width"])
        swings = {"short_0": figures[f"q_g_{tag}_short"], "long_0": figures[f"q_g_{tag}_long"],
                  "half": figures[f"q_g_{tag}_half"]}
        for index in range(1, 5):
            swings[f"short_{index}"] = figures[f"q_s_{tag}_{index}"]
            swings[f"long_{index}"] = figures[f"q_c_{tag}_{index}"]
        entry.update(model.channel_charges(swings, vdd, vref, um["width"], (um[short], um["llong"]),
                                           levels, "pmos" in kind))
        table[kind] = entry
    return table


def plain_deck(path, header, netlist, parameters=None, control=None, step=None):
    """A deck of benches/ completed with the header, the netlist and its parameters, $ROOT filled in.

    parameters replace the values of the deck's own .param assignments, each of which must be there
    once. control replaces the deck's .control section, and step the first field of its .tran line.
    """
    lines = path.read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = lines[1:]
    for name, value in (parameters or {}).items():
        pattern = re.compile(rf"^(\.param\b.*\b{name}\s*=\s*)(\S+)", re.IGNORECASE)
        found = [index for index, line in enumerate(body) if pattern.match(line)]
        if len(found) != 1:
            raise MeasureError(f"{path.name} has no single .param {name}")
        body[found[0]] = pattern.sub(lambda match: f"{match.group(1)}{value}", body[found[0]])
    if step is not None:
        found = [index for index, line in enumerate(body) if re.match(r"\.tran\s", line, re.IGNORECASE)]
        if len(found) != 1:
            raise MeasureError(f"{path.name} has no single .tran line")
        body[found[0]] = re.sub(r"^(\.tran\s+)\S+", lambda match: match.group(1) + step, body[found[0]],
                                flags=re.IGNORECASE)
    if control is not None:
        start = next(index for index, line in enumerate(body) if line.strip().lower() == ".control")
        body = body[:start] + control
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body + [""])


class Runner:
    """ngspice runs in the bench folder, one at a time unless told otherwise."""

    def __init__(self, folder, parallel=1):
        self.folder = folder
        self.parallel = parallel
        self.waiting = []
        self.running = {}
        self.done = {}

    def add(self, name, text):
        (self.folder / f"{name}.sp").write_text(text)
        self.waiting.append(name)

    def start(self):
        while self.waiting and len(self.running) < self.parallel:
            name = self.waiting.pop(0)
            log = open(self.folder / f"{name}.log", "w")
            process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=log,
                                       stderr=subprocess.STDOUT)
            self.running[name] = (process, log, time.time())

    def wait(self, names):
        """Run until every name has finished, and return their logs; a failed run raises."""
        self.start()
        while any(name not in self.done for name in names):
            for name, (process, log, began) in list(self.running.items()):
                if process.poll() is None:
                    continue
                log.close()
                del self.running[name]
                text = (self.folder / f"{name}.log").read_text()
                if process.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
                    raise MeasureError(f"ngspice failed in {name}, see {self.folder}/{name}.log")
                self.done[name] = text
                print(f"run_{name}_s = {time.time() - began:.4g}")
                self.start()
            time.sleep(0.2)
        return [self.done[name] for name in names]

    def stop(self):
        for process, log, _ in self.running.values():
            process.kill()
            process.wait()
            log.close()
        self.running = {}


def switch_names():
    """Figures of the switch deck, one a way of a bottom switch."""
    names = []
    for index, weight in enumerate(model.WEIGHTS):
        ways = ["ref", "3q", "half", "1q", "low"] if index < model.STEPPED else ["ref", "low"]
        names += [f"r_{way}_{weight}_ohm" for way in ways]
    return names


def transistor_figures(columns, vdd):
    """Codes, the vref and vddd energy of each conversion after the settling one, and the final taps."""
    time_axis = columns["time"]
    _, codes = codes_on_edges(time_axis, [columns[f"code{bit}"] for bit in range(9, -1, -1)],
                              columns["eoc"], vdd / 2)
    if codes.size != len(CODES):
        raise MeasureError(f"{codes.size} conversions ended on transistors, expected {len(CODES)}")
    energies = []
    for index in range(SETTLING, len(CODES)):
        start = FIRST_SAMPLE + index * PERIOD
        energies.append({supply: energy_per_period(time_axis, columns[f"v_{supply}"],
                                                   columns[f"i_{supply}"], start, PERIOD, 1)
                         for supply in ("vref", "vddd")})
    levels = {tap: float(columns[tap][-1]) for tap in ("v3q", "vhalf", "v1q")}
    return [int(code) for code in codes], energies, levels


def write_table(path, heading, rows):
    lines = ["# " + heading]
    lines += [" ".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def steady_energy(circuit, code, vref, four_step, repeats=3):
    """Energy of one conversion of code after the same code has run repeats - 1 times, in J."""
    return model.conversion_energy(circuit, [code] * repeats, vref, four_step)[-1]


def records(params, folder, offset_sets):
    """Long records of the model: linearity over every code and a 65536-point spectrum."""
    worst = None
    for draw in SNDR_SEEDS:
        rng = np.random.default_rng(draw)
        sides = {side: model.draw_side(rng, params.sigma_unit, params.unit) for side in "pn"}
        dnl, inl = linearity(model.transition_levels(sides, params.vref, params.top_parasitic))
        figure = max(np.abs(dnl).max(), np.abs(inl).max())
        if worst is None or figure > worst[0]:
            worst = (figure, draw, dnl, inl)
    _, draw, dnl, inl = worst
    print(f"records_dnl_worst_lsb = {np.abs(dnl).max():.4g}")
    print(f"records_inl_worst_lsb = {np.abs(inl).max():.4g}")
    write_table(folder / "linearity.txt", f"code dnl_lsb inl_lsb, transition levels, draw {draw}, model",
                [(code + 1, dnl[code] if code < dnl.size else 0.0, inl[code])
                 for code in range(inl.size)])

    # ramp histogram of the same draw, with noise, offset and the sampling lag
    rng = np.random.default_rng(draw)
    sides = {side: model.draw_side(rng, params.sigma_unit, params.unit) for side in "pn"}
    ramp = np.linspace(-1.002, 1.002, 1024 * 512) * params.vref
    codes = model.convert(params.vref / 2 + ramp / 2, params.vref / 2 - ramp / 2, sides, params,
                          np.random.default_rng(99), offset_sets[draw % len(offset_sets)])
    dnl, inl = histogram_linearity(codes, model.BITS)
    print(f"records_histogram_dnl_worst_lsb = {np.abs(dnl).max():.4g}")
    print(f"records_histogram_inl_worst_lsb = {np.abs(inl).max():.4g}")

    figures, worst_codes = model.sndr_record(params, SNDR_SEEDS, count=65536, cycles=32749,
                                             offset_sets=offset_sets)
    print(f"records_sndr_long_db = {figures.min():.4g}")
    power = spectrum_dbfs(worst_codes, 2 ** model.BITS)
    write_table(folder / "spectrum_long.txt", "bin frequency_hz dbfs, 65536 points, worst draw, model",
                [(index, index * 125e3 / worst_codes.size, value) for index, value in enumerate(power)])


def settling(runner, header, netlist, vref):
    """Way time constants, loop timing, and each capacitor's residue at the later decisions, in V."""
    runner.add("switches", plain_deck(BENCHES / "model_switches.sp", header, netlist))
    runner.add("integration", plain_deck(BENCHES / "model_integration.sp", header, netlist))
    runner.add("loop", plain_deck(BENCHES / "loop.sp", header, netlist))
    resistance = read_figures(runner.wait(["switches"])[0], switch_names())
    integration = read_figures(runner.wait(["integration"])[0], ["integration_ns"])["integration_ns"]
    loop = read_figures(runner.wait(["loop"])[0], ["bit_cycle_ns", "quarter_ns", "delay_ns"])
    for name, value in loop.items():
        print(f"{name} = {value:.4g}")
    print(f"integration_ns = {integration:.4g}")

    unit = model.unit_capacitance(unit_side(netlist.read_text()), cap_area_density(header.read_text()))
    weights = np.array(model.WEIGHTS, dtype=float)
    total = 512 * unit
    series = weights * unit * (total - weights * unit) / total
    taus = []
    for index, weight in enumerate(model.WEIGHTS):
        ways = model.FOUR_STEP_WAYS if index < model.STEPPED else ["low"]
        taus.append([resistance[f"r_{way}_{weight}_ohm"] * series[index] for way in ways])
    print(f"tau_low_256_ns = {taus[0][-1] * 1e9:.4g}")
    print(f"tau_worst_ns = {max(max(entry) for entry in taus) * 1e9:.4g}")
    timing = model.Timing(loop["bit_cycle_ns"] * 1e-9, loop["quarter_ns"] * 1e-9,
                          loop["delay_ns"] * 1e-9, integration * 1e-9)
    residue = model.settling_matrix(timing, taus, vref)
    print(f"settling_worst_uv = {residue.max() * 1e6:.4g}")
    return residue, integration


def unit_side(netlist_text):
    """Side of the arrays' square unit capacitor, in um."""
    _, array, _ = read_subckt(netlist_text, "cap_array")
    first = next(element for element in array if element[2] == "cap_cmim")
    side_um = first[3]["w"] * 1e6
    if abs(first[3]["l"] * 1e6 - side_um) > 1e-9:
        raise MeasureError("the array's unit is not square")
    return side_um


def main(mode):
    started = time.time()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    corner = {"vdd": float(os.environ["SIGNOFF_VDD"]), "vref": float(os.environ.get("SIGNOFF_VREF", "1.0")),
              "temperature": float(os.environ["SIGNOFF_TEMP"]),
              "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
              "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"])}
    runner = Runner(folder, PARALLEL)
    try:
        if mode == "settling":
            settling(runner, corner["header"], corner["netlist"], corner["vref"])
        else:
            run(runner, folder, mode == "records", corner)
    finally:
        runner.stop()
    print(f"model_wall_s = {time.time() - started:.4g}")


def run(runner, folder, long_records, corner):
    vdd, vref, temperature = corner["vdd"], corner["vref"], corner["temperature"]
    header, netlist = corner["header"], corner["netlist"]
    header_text = header.read_text()
    netlist_text = netlist.read_text()

    # the transistor conversions take longest, so they start first and the block runs go beside them
    if not long_records:
        top = folder / "midstep_sar.spice"
        top.write_text((ROOT / "ip" / "midstep_sar.spice").read_text().replace("$ROOT", str(ROOT)))
        runner.add("conversions", conversion_deck(header, netlist, top, vref))
    runner.add("devices", plain_deck(BENCHES / "model_devices.sp", header, netlist))
    runner.add("devices_extracted", plain_deck(BENCHES / "model_devices.sp", header, netlist, {"layout": 0}))
    for divider in NOISE_DIVIDERS:
        runner.add(f"noise_cm{divider}", plain_deck(BENCHES / "model_noise.sp", header, netlist,
                                                    {"divider": divider}))
    runner.add("idle", plain_deck(BENCHES / "model_idle.sp", header, netlist))
    runner.add("taps", plain_deck(BENCHES / "model_taps.sp", header, netlist))
    # the lags need no finer step than 5 ns (note "Run time of the model bench")
    runner.add("sampling", plain_deck(BENCHES / "sampling.sp", header, netlist, step="5n",
                                      control=[".control", "set num_threads=1", "run", "quit", ".endc", ".end"]))
    for seed in OFFSET_SEEDS:
        seeded = folder / f"header_seed{seed}.spice"
        seeded.write_text(mismatch_header(header_text, seed))
        runner.add(f"offset_seed{seed}", plain_deck(BENCHES / "model_offset.sp", seeded, netlist))

    # settling, device capacitances and channel charges
    residue, integration = settling(runner, header, netlist, vref)
    devices = model.Devices(*[device_table(read_figures(text, device_names()), vdd, vref)
                              for text in runner.wait(["devices", "devices_extracted"])])
    for kind, entry in devices.table.items():
        name = kind.split("_", 1)[1].replace("/", "_")
        for key in ("gate_area", "gate_edge", "overlap", "oxide", "junction_area", "junction_perimeter"):
            print(f"{name}_{key}_af = {entry[key] * 1e18:.4g}")

    # comparator noise, an estimate
    runner.wait([f"noise_cm{divider}" for divider in NOISE_DIVIDERS])
    noise = {}
    for divider in NOISE_DIVIDERS:
        spectra = [[model.read_noise(folder / f"noise_cm{divider}_{kind}{index}.dat")
                    for index in range(4)] for kind in ("out", "in")]
        frequency = spectra[0][0][0]
        if any(not np.array_equal(entry[0], frequency) for kind in spectra for entry in kind):
            raise MeasureError(f"noise spectra at vref/{divider} differ in frequency")
        density = model.ramp_noise_density([entry[1] for entry in spectra[0]],
                                           [entry[1] for entry in spectra[1]])
        noise[divider] = model.integrated_noise(frequency, density, integration * 1e-9)
        for index, entry in enumerate(spectra[1]):
            print(f"noise_density_cm{divider}_point{index}_nv = "
                  f"{np.interp(1e6, frequency, entry[1]) * 1e9:.4g}")
        print(f"noise_density_cm{divider}_nv = {np.interp(1e6, frequency, density) * 1e9:.4g}")
        print(f"noise_estimate_cm{divider}_uv = {noise[divider] * 1e6:.4g}")
    print(f"noise_estimate_uv = {max(noise.values()) * 1e6:.4g}")

    # sampling lag and offset against common mode
    lag_names = [f"lag_{str(level).replace('.', 'p')}_ns" for level in LAG_LEVELS]
    lags = read_figures(runner.wait(["sampling"])[0], lag_names)
    for name, value in lags.items():
        print(f"{name} = {value:.4g}")
    offset_names = [f"offset_cm{divider}_mv" for divider in OFFSET_DIVIDERS]
    curves = []
    for text in runner.wait([f"offset_seed{seed}" for seed in OFFSET_SEEDS]):
        figures = read_figures(text, offset_names)
        curves.append([figures[name] * 1e-3 for name in offset_names])
    curves = np.array(curves)
    spread = curves - curves[:, :1]
    print(f"offset_shift_sigma_mv = {np.std(spread[:, 1:]) * 1e3:.4g}")
    print(f"offset_shift_worst_mv = {np.max(np.abs(spread)) * 1e3:.4g}")

    # arrays
    cap_area = cap_area_density(header_text)
    side_um = unit_side(netlist_text)
    unit = model.unit_capacitance(side_um, cap_area)
    sigma_unit = model.unit_sigma(side_um ** 2)
    print(f"unit_ff = {unit * 1e15:.4g}")
    print(f"unit_sigma_pct = {sigma_unit * 100:.4g}")
    print(f"dnl_sigma_estimate_lsb = {model.dnl_sigma_estimate(model.BITS, sigma_unit):.4g}")

    # energy on the charge network
    netlists = {"signoff": netlist_text, "dac_side": (ROOT / "ip" / "dac_side.spice").read_text()}
    built = model.Circuit(netlists, devices, vref, vdd, False, cap_area)
    ideal = model.Circuit(netlists, devices, vref, vdd, True, cap_area)
    top_parasitic = built.top_parasitic("p")
    print(f"top_parasitic_ff = {top_parasitic * 1e15:.4g}")
    sampled = model.ktc_noise(512 * unit + top_parasitic, temperature)
    print(f"ktc_side_uv = {sampled * 1e6:.4g}")
    print(f"ktc_differential_uv = {sampled * np.sqrt(2) * 1e6:.4g}")
    idle = read_figures(runner.wait(["idle"])[0], ["idle_vddd_na", "idle_vref_na"])
    idle.update(read_figures(runner.wait(["taps"])[0],
                             [f"taps_{name}_na" for name in ("vddd", "vref", *model.TAPS)]))
    for key, value in idle.items():
        print(f"{key} = {value:.4g}")
    taps = {tap: idle[f"taps_{tap}_na"] * 1e-9 for tap in model.TAPS}
    leakage = model.idle_energy(idle["idle_vref_na"] * 1e-9, idle["idle_vddd_na"] * 1e-9, taps,
                                vref, vdd, PERIOD)
    for supply, value in leakage.items():
        print(f"model_idle_{supply}_pj = {value * 1e12:.4g}")
    energies = {}
    for name, circuit in (("built", built), ("ideal", ideal)):
        for mode, four_step in (("four", True), ("one", False)):
            model.power_up(circuit)
            result = model.conversion_energy(circuit, CODES, vref, four_step)[SETTLING:]
            parts = {"vref": np.mean([entry["vref"] + entry["taps"] for entry in result]) + leakage["vref"],
                     "vddd": np.mean([entry["vddd"] for entry in result]) + leakage["vddd"]}
            energies[name, mode] = sum(parts.values()) * 1e12
            for supply, value in parts.items():
                print(f"model_{supply}_{mode}_{name}_pj = {value * 1e12:.4g}")
            print(f"model_{mode}_{name}_pj = {energies[name, mode]:.4g}")
            if name == "built" and mode == "four":
                for tap, level in result[-1]["levels"].items():
                    print(f"model_{tap}_v = {level:.4g}")
    for name in ("built", "ideal"):
        saving = 100 * (1 - energies[name, "four"] / energies[name, "one"])
        print(f"model_saving_{name}_pct = {saving:.4g}")

    # the SNDR record
    params = model.ErrorModel(vref, sigma_unit, top_parasitic,
                              [noise[divider] for divider in NOISE_DIVIDERS],
                              [vref / divider for divider in OFFSET_DIVIDERS], curves[0], LAG_LEVELS,
                              [lags[name] * 1e-9 for name in lag_names], residue, temperature, unit,
                              noise_levels=[vref / divider for divider in NOISE_DIVIDERS])
    figures, worst = model.sndr_record(params, SNDR_SEEDS, offset_sets=curves)
    widths = []
    for draw in range(DNL_DRAWS):
        rng = np.random.default_rng(1000 + draw)
        sides = {side: model.draw_side(rng, sigma_unit, unit) for side in "pn"}
        widths.append(linearity(model.transition_levels(sides, vref, top_parasitic))[0])
    print(f"dnl_sigma_lsb = {np.std(widths, axis=0).max():.4g}")
    print(f"sndr_mean_db = {figures.mean():.4g}")
    print(f"sndr_db = {figures.min():.4g}")
    if long_records:
        records(params, folder, curves)
        return

    # the model against the transistors, conversion by conversion, on the codes that they made
    runner.wait(["conversions"])
    codes, measured, levels = transistor_figures(read_wrdata(folder / "conversions.dat", CONVERSION_NAMES),
                                                 vdd)
    errors = [code - expected for code, expected in zip(codes, CODES)]
    print(f"transistor_code_error_lsb = {max(errors, key=abs)}")
    for tap, level in levels.items():
        print(f"transistor_{tap}_v = {level:.4g}")
    model.power_up(built)
    predicted = model.conversion_energy(built, codes, vref, True)[SETTLING:]
    worst_error = 0.0
    for index, (code, transistor, entry) in enumerate(zip(codes[SETTLING:], measured, predicted), 1):
        parts = {"vref": entry["vref"] + leakage["vref"], "vddd": entry["vddd"] + leakage["vddd"]}
        print(f"conversion{index}_code = {code}")
        for supply in ("vref", "vddd"):
            print(f"conversion{index}_transistor_{supply}_pj = {transistor[supply] * 1e12:.4g}")
            print(f"conversion{index}_model_{supply}_pj = {parts[supply] * 1e12:.4g}")
            print(f"conversion{index}_{supply}_error_pct = {100 * (parts[supply] / transistor[supply] - 1):.4g}")
        error = 100 * (sum(parts.values()) / sum(transistor.values()) - 1)
        print(f"conversion{index}_error_pct = {error:.4g}")
        worst_error = max(worst_error, abs(error))
    print(f"energy_error_pct = {worst_error:.4g}")

    # tables for the datasheet
    power = spectrum_dbfs(worst, 2 ** model.BITS)
    write_table(folder / "spectrum.txt", "bin frequency_hz dbfs, worst draw, model",
                [(index, index * 125e3 / worst.size, value) for index, value in enumerate(power)])
    rows = []
    for code in TABLE_CODES:
        four = steady_energy(built, code, vref, True)
        one = steady_energy(built, code, vref, False)
        rows.append((code, four["vref"] * 1e12, four["vddd"] * 1e12, one["vref"] * 1e12,
                     one["vddd"] * 1e12))
    write_table(folder / "energy_code.txt",
                "code four_vref_pj four_vddd_pj one_vref_pj one_vddd_pj, model with the generator as built",
                rows)
    write_table(folder / "offset_cm.txt", "common_mode_v then offset_mv of each seed " +
                " ".join(map(str, OFFSET_SEEDS)),
                [(vref / divider, *(curves[:, index] * 1e3))
                 for index, divider in enumerate(OFFSET_DIVIDERS)])


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if arguments not in ([], ["--settling"], ["--records"]):
        sys.exit("usage: model.py [--settling | --records]")
    try:
        main(arguments[0][2:] if arguments else "model")
    except (MeasureError, KeyError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")
