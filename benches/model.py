#!/usr/bin/env python3
"""Model of errors, noise and energy, with the block runs that give its parameters at one corner.

The block runs and a few four-step conversions of the whole ADC on transistors are simulated here,
one ngspice process at a time. The model's energy is compared with those conversions.
"""
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from midstep import model  # noqa: E402
from midstep.measure import MeasureError, codes_on_edges, energy_per_period, read_wrdata  # noqa: E402
from midstep.spectrum import histogram_linearity, linearity, spectrum_dbfs  # noqa: E402
from midstep.spice_text import (  # noqa: E402
    cap_area_density, mismatch_header, read_figures, read_subckt, staircase_deck)

PERIOD = 8e-6
FIRST_SAMPLE = 1e-6
SUPPLY_RAMP = 0.2e-6
# a settling conversion at mid-scale, then the measured code
CODES = [512, 160]
MEASURED = len(CODES) - 1
OFFSET_SEEDS = [11, 12, 13, 14]
CONVERSION_WAVES = ["i(vvref)", "i(vvddd)", "v(vref_s)", "v(vddd_s)", "v(eoc)"] + [
    f"v(code{bit})" for bit in range(9, -1, -1)] + ["v(xadc.v3q)", "v(xadc.vhalf)", "v(xadc.v1q)"]
CONVERSION_NAMES = ["i_vref", "i_vddd", "v_vref", "v_vddd", "eoc"] + [
    f"code{bit}" for bit in range(9, -1, -1)] + ["v3q", "vhalf", "v1q"]


def conversion_deck(header, netlist, top, vref):
    return staircase_deck("midstep-sar model bench, four-step conversions on transistors", header,
                          netlist, top, vref, False, CODES, (FIRST_SAMPLE, PERIOD, SUPPLY_RAMP), "5n",
                          CONVERSION_WAVES, "conversions.dat")


DEVICE_TYPES = {"sg13_lv_nmos": 0.13, "sg13_lv_pmos": 0.13, "sg13_hv_nmos": 0.45, "sg13_hv_pmos": 0.4}
LONG_UM = 2.0
JUNCTIONS = {"1": (20.0, 2.0), "2": (2.0, 2.0), "3": (2.0, 40.0)}


def devices_deck(header):
    """Gate charge at two lengths and drain charge at three junction sizes, for every MOS type."""
    lines = ["midstep-sar model bench, gate and junction charge of the kit's MOS devices",
             f".include {header}", "vlow low 0 0", "vhigh high 0 {vdd}"]
    measures = []
    for kind, short in DEVICE_TYPES.items():
        tag = kind.split("_", 1)[1]
        rail, other = ("low", "high") if "nmos" in kind else ("high", "low")
        start, end = ("0", "{vdd}") if rail == "low" else ("{vdd}", "0")
        for label, length in (("short", short), ("long", LONG_UM)):
            name = f"g_{tag}_{label}"
            lines.append(f"v{name} {name} 0 pwl(0 {start} 1n {start} 11n {end})")
            lines.append(f"x{name} {rail} {name} {rail} {rail} {kind} w=10u l={length}u ng=1"
                         " ad=0 as=0 pd=0 ps=0")
            measures.append(name)
        for label, (area, perimeter) in JUNCTIONS.items():
            name = f"j_{tag}_{label}"
            lines.append(f"v{name} {name} 0 pwl(0 {start} 1n {start} 11n {end})")
            # the kit's wrapper takes ad and pd only where as is given too
            lines.append(f"x{name} {name} {rail} {rail} {rail} {kind} w=1u l={short}u ng=1"
                         f" ad={area}p as={area}p pd={perimeter}u ps={perimeter}u")
            measures.append(name)
    lines += [".control", "set num_threads=1", "tran 0.05n 20n"]
    for name in measures:
        lines += [f"meas tran q_{name} integ i(v{name}) from=0 to=20n",
                  f"let charge = abs(q_{name})", f'echo "q_{name} = $&charge"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), [f"q_{name}" for name in measures]


def device_table(figures, vdd):
    """Capacitances of each MOS type from the device run's charges."""
    table = {}
    for kind, short in DEVICE_TYPES.items():
        tag = kind.split("_", 1)[1]
        charges = {"gate_short": figures[f"q_g_{tag}_short"], "gate_long": figures[f"q_g_{tag}_long"]}
        charges.update({f"junction_{label}": figures[f"q_j_{tag}_{label}"] for label in JUNCTIONS})
        table[kind] = model.device_capacitances(charges, vdd, short, LONG_UM, JUNCTIONS)
    return table


NOISE_DIVIDERS = [2, 32]
# drain levels at the middle of four equal parts of the ramp from vss to vdd/3
RAMP_FRACTIONS = [0.125, 0.375, 0.625, 0.875]


def noise_deck(header, netlist, divider, vdd):
    """Comparator in evaluation at vref/divider common mode, its drains held at points of their ramp.

    Each drain is held by a source whose current a noiseless unit transresistance turns into the
    output voltage, so onoise is the differential drain current noise in A/sqrt(Hz) and inoise the
    input-referred density in V/sqrt(Hz).
    """
    lines = [f"midstep-sar model bench, comparator noise at vref/{divider} common mode",
             f".include {header}", f".include {netlist}",
             "vvdd vdda 0 {vdd}", "vvss vss 0 0", "vclk clk 0 0", "ven en 0 {vdd}",
             f"vcm cm 0 {{vref/{divider}}}", "vin inp cm dc 0 ac 1", "vinn inn cm 0",
             "xdut inp inn clk en outp outn vdda vss comparator",
             "vhold_p xdut.drain_p 0 {vdd/3}", "vhold_n xdut.drain_n 0 {vdd/3}",
             "hsense_p sense_p 0 vhold_p 1", "hsense_n sense_n 0 vhold_n 1",
             "cout_p outp vss 2f", "cout_n outn vss 2f",
             ".control", "set num_threads=1"]
    for index, fraction in enumerate(RAMP_FRACTIONS):
        level = fraction * vdd / 3
        lines += [f"alter vhold_p dc = {level:.6f}", f"alter vhold_n dc = {level:.6f}",
                  "noise v(sense_p, sense_n) vin dec 20 10 10g",
                  f"setplot noise{2 * index + 1}",
                  f"wrdata noise_cm{divider}_in{index}.dat inoise_spectrum",
                  f"wrdata noise_cm{divider}_out{index}.dat onoise_spectrum"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def integration_deck(header, netlist):
    """Time from clk falling until a drain of the input pair reaches vdd/3, at vref/2 and +1 mV."""
    return "\n".join([
        "midstep-sar model bench, comparator integration time",
        f".include {header}",
        f".include {netlist}",
        "vvdd vdd_src 0 {vdd}",
        "rvdd vdd_src vdda 1",
        "cvdd vdd_src 0 100n",
        "vvss vss 0 0",
        "vclk clk_src 0 pulse({vdd} 0 30n 0.2n 0.2n 69.6n 100n)",
        "rclk clk_src clk 50",
        "ven en 0 {vdd}",
        "vinp inp_src 0 {vref/2+0.5m}",
        "vinn inn_src 0 {vref/2-0.5m}",
        "rinp inp_src inp 50",
        "rinn inn_src inn 50",
        "xdut inp inn clk en outp outn vdda vss comparator",
        "xready outp outn ready vdda vss ready_detector",
        "cbridge_outp outp vss 2f",
        "cbridge_ready ready vss 2f",
        ".control",
        "set num_threads=1",
        "option vntol=1e-7 abstol=1e-13 chgtol=1e-16",
        "tran 0.1n 300n 0 0.1n",
        "let half = v(vdd_src)[0]/2",
        "let third = v(vdd_src)[0]/3",
        "meas tran clk_fall when v(clk)=$&half fall=2",
        "meas tran drain_rise when v(xdut.drain_p)=$&third rise=2",
        "let integrate = (drain_rise - clk_fall)*1e9",
        'echo "integration_ns = $&integrate"',
        "quit",
        ".endc",
        ".end",
        "",
    ])


SWITCH_WAYS = {"ref": 1.0, "3q": 0.75, "half": 0.5, "1q": 0.25, "low": 0.0}


def switches_deck(header, netlist):
    """Each way of every bottom switch alone, 10 mV off its tap, for its on-resistance."""
    lines = ["midstep-sar model bench, bottom-switch way resistances",
             f".include {header}", f".include {netlist}",
             "vvddd vddd 0 {vdd}", "vvref vref 0 {vref}", "vv3q v3q 0 {0.75*vref}",
             "vvhalf vhalf 0 {0.5*vref}", "vv1q v1q 0 {0.25*vref}", "vin in 0 {0.5*vref}",
             "vhi hi 0 {vdd}"]
    names = []
    for index, weight in enumerate(model.WEIGHTS):
        ways = SWITCH_WAYS if index < model.STEPPED else {"ref": 1.0, "low": 0.0}
        for way, fraction in ways.items():
            name = f"{way}_{weight}"
            sign = -1 if way == "ref" else 1
            lines.append(f"vb_{name} b_{name} 0 {{{fraction}*vref{sign:+d}*0.01}}")
            enables = {"ref": "0", "3q": "0", "half": "0", "1q": "hi", "low": "hi"}
            enables[way] = "hi" if way in ("ref", "3q", "half") else "0"
            if index < model.STEPPED:
                lines.append(f"xsw_{name} b_{name} in vref v3q vhalf v1q 0 {enables['ref']} "
                             f"{enables['3q']} {enables['half']} {enables['1q']} {enables['low']} "
                             f"vddd 0 bottom_switch5 weight={weight}")
            else:
                lines.append(f"xsw_{name} b_{name} in vref 0 {enables['ref']} {enables['low']} "
                             f"vddd 0 bottom_switch2 weight={weight}")
            names.append(name)
    lines += [".control", "set num_threads=1", "op"]
    for name in names:
        lines += [f"let r = 0.01/abs(i(vb_{name}))", f'echo "r_{name}_ohm = $&r"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), [f"r_{name}_ohm" for name in names]


IDLE_CODE = 0b1010101010
RESTORE_PERIOD = 200e-9


def idle_deck(header, netlist, generator):
    """Arrays and bottom switches held between conversions, with the generator or with ideal taps.

    The switched capacitors of IDLE_CODE sit on vss through their low ways and the rest on vref. The
    generator is cycled through six restore pulses and then waits in phase b, and its currents are
    read after that. With ideal taps the currents that the taps deliver are read as well.
    """
    title = "generator" if generator else "ideal taps"
    lines = [f"midstep-sar model bench, idle currents of the arrays and bottom switches with {title}",
             f".include {header}", f".include {netlist}", f".include {ROOT / 'ip' / 'dac_side.spice'}",
             "vvref vref 0 {vref}", "vvddd vddd 0 {vdd}", "vin in 0 {vref/2}", "vboost boost 0 0"]
    for side in "pn":
        low = [((IDLE_CODE >> (9 - bit)) & 1) == (side == "n") for bit in range(9)]

        def level(on):
            return "vddd" if on else "0"

        ports = [level(not bit) for bit in low]
        ports += [level(False)] * 5 + [level(False)] * 5
        ports += [level(True)] * 5
        ports += [level(not bit) for bit in low]
        ports += [level(True)]
        lines.append(f"rtop{side} top{side} 0 1g")
        lines.append(f"xdac{side} top{side} in boost vref v3q vhalf v1q vddd 0 " + " ".join(ports)
                     + " dac_side")
    if generator:
        # started with uic and left in phase b at once, the generator's gates stay off their working
        # levels and its vref current reads ten times that of the whole ADC between conversions
        points = ["0 0"]
        for cycle in range(model.RESTORE_CYCLES):
            rise = 20e-9 + cycle * RESTORE_PERIOD
            fall = rise + RESTORE_PERIOD / 2
            points += [f"{rise:.4e} 0", f"{rise + 0.2e-9:.4e} {{vdd}}", f"{fall:.4e} {{vdd}}",
                       f"{fall + 0.2e-9:.4e} 0"]
        settled = 20e-9 + model.RESTORE_CYCLES * RESTORE_PERIOD + 0.4e-6
        stop = settled + 0.5e-6
        lines += ["vrestore restore 0 pwl(" + " ".join(points) + ")",
                  "xgen vref v3q vhalf v1q restore vddd 0 step_generator",
                  ".ic v(v3q)={0.75*vref} v(vhalf)={0.5*vref} v(v1q)={0.25*vref}",
                  "+ v(xgen.fly1_top)={0.5*vref} v(xgen.fly1_bottom)=0",
                  "+ v(xgen.fly2_top)={0.5*vref} v(xgen.fly2_bottom)={0.25*vref}",
                  "+ v(xgen.fly3_top)={vref} v(xgen.fly3_bottom)={0.75*vref}"]
        sources = {"vddd": "vvddd", "vref": "vvref"}
    else:
        settled, stop = 0.5e-6, 1e-6
        lines += ["vtap_3q v3q 0 {0.75*vref}", "vtap_half vhalf 0 {0.5*vref}", "vtap_1q v1q 0 {0.25*vref}"]
        sources = {"vddd": "vvddd", "vref": "vvref", "v3q": "vtap_3q", "vhalf": "vtap_half",
                   "v1q": "vtap_1q"}
    prefix = "idle" if generator else "taps"
    lines += [".control", "set num_threads=1", f"tran 1n {stop:.4e} uic"]
    for name, source in sources.items():
        lines += [f"meas tran current_{name} avg i({source}) from={settled:.4e} to={stop:.4e}",
                  f"let nanoamps = -current_{name}*1e9", f'echo "{prefix}_{name}_na = $&nanoamps"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), [f"{prefix}_{name}_na" for name in sources]


def plain_deck(path, header, netlist, control=None):
    """A deck of benches/ completed with the header and netlist, $ROOT filled in."""
    lines = path.read_text().replace("$ROOT", str(ROOT)).splitlines()
    body = lines[1:]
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


LAG_LEVELS = [0.1, 0.3, 0.5, 0.7, 0.9]
OFFSET_DIVIDERS = [2, 4, 8, 16, 32]
SNDR_SEEDS = range(1, 21)
DNL_DRAWS = 100
TABLE_CODES = list(range(16, 1024, 32))


def transistor_figures(columns, vdd):
    """Energy per conversion from vref and vddd over the measured conversions, with their codes."""
    start = FIRST_SAMPLE + PERIOD
    time_axis = columns["time"]
    figures = {supply: energy_per_period(time_axis, columns[f"v_{supply}"], columns[f"i_{supply}"],
                                         start, PERIOD, MEASURED)
               for supply in ("vref", "vddd")}
    _, codes = codes_on_edges(time_axis, [columns[f"code{bit}"] for bit in range(9, -1, -1)],
                              columns["eoc"], vdd / 2)
    if codes.size != len(CODES):
        raise MeasureError(f"{codes.size} conversions ended on transistors, expected {len(CODES)}")
    figures["codes"] = codes
    figures["levels"] = {tap: float(columns[tap][-1]) for tap in ("v3q", "vhalf", "v1q")}
    return figures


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


def main(long_records=False):
    started = time.time()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.0"))
    temperature = float(os.environ["SIGNOFF_TEMP"])
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
    top = folder / "midstep_sar.spice"
    top.write_text((ROOT / "ip" / "midstep_sar.spice").read_text().replace("$ROOT", str(ROOT)))

    # block runs beside the whole-ADC conversions
    runner = Runner(folder)
    try:
        run(runner, folder, long_records, started, vdd, vref, temperature, header, netlist, top)
    finally:
        runner.stop()


def run(runner, folder, long_records, started, vdd, vref, temperature, header, netlist, top):
    header_text = header.read_text()
    netlist_text = netlist.read_text()
    device_text, device_names = devices_deck(header)
    runner.add("devices", device_text)
    switch_text, switch_names = switches_deck(header, netlist)
    runner.add("switches", switch_text)
    for divider in NOISE_DIVIDERS:
        runner.add(f"noise_cm{divider}", noise_deck(header, netlist, divider, vdd))
    runner.add("integration", integration_deck(header, netlist))
    idle_text, idle_names = idle_deck(header, netlist, True)
    runner.add("idle", idle_text)
    taps_text, taps_names = idle_deck(header, netlist, False)
    runner.add("taps", taps_text)
    runner.add("loop", plain_deck(ROOT / "benches" / "loop.sp", header, netlist))
    runner.add("sampling", plain_deck(ROOT / "benches" / "sampling.sp", header, netlist,
                                      [".control", "set num_threads=1", "run", "quit", ".endc", ".end"]))
    for seed in OFFSET_SEEDS:
        seeded = folder / f"header_seed{seed}.spice"
        seeded.write_text(mismatch_header(header_text, seed))
        runner.add(f"offset_seed{seed}", plain_deck(ROOT / "benches" / "offset.sp", seeded, netlist))
    if not long_records:
        runner.add("conversions", conversion_deck(header, netlist, top, vref))

    # device capacitances and way resistances
    devices = model.Devices(device_table(read_figures(runner.wait(["devices"])[0], device_names), vdd))
    resistance = read_figures(runner.wait(["switches"])[0], switch_names)
    for kind, entry in devices.table.items():
        for key, value in entry.items():
            print(f"{kind.split('_', 1)[1]}_{key}_af = {value * 1e18:.4g}")

    # comparator noise, an estimate
    integration = read_figures(runner.wait(["integration"])[0], ["integration_ns"])["integration_ns"]
    runner.wait([f"noise_cm{divider}" for divider in NOISE_DIVIDERS])
    noise = {}
    for divider in NOISE_DIVIDERS:
        spectra = [[model.read_noise(folder / f"noise_cm{divider}_{kind}{index}.dat")
                    for index in range(len(RAMP_FRACTIONS))] for kind in ("out", "in")]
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
    comparator_noise = max(noise.values())
    print(f"integration_ns = {integration:.4g}")
    print(f"noise_estimate_uv = {comparator_noise * 1e6:.4g}")

    # loop timing, sampling lag and offset against common mode
    loop = read_figures(runner.wait(["loop"])[0], ["bit_cycle_ns", "quarter_ns", "delay_ns"])
    lag_names = [f"lag_{str(level).replace('.', 'p')}_ns" for level in LAG_LEVELS]
    lags = read_figures(runner.wait(["sampling"])[0], lag_names)
    offset_names = [f"offset_cm{divider}_mv" for divider in OFFSET_DIVIDERS]
    curves = []
    for seed, text in zip(OFFSET_SEEDS, runner.wait([f"offset_seed{seed}" for seed in OFFSET_SEEDS])):
        figures = read_figures(text, offset_names)
        curves.append([figures[name] * 1e-3 for name in offset_names])
    for name, value in list(loop.items()) + list(lags.items()):
        print(f"{name} = {value:.4g}")
    curves = np.array(curves)
    spread = curves - curves[:, :1]
    print(f"offset_shift_sigma_mv = {np.std(spread[:, 1:]) * 1e3:.4g}")
    print(f"offset_shift_worst_mv = {np.max(np.abs(spread)) * 1e3:.4g}")

    # arrays
    cap_area = cap_area_density(header_text)
    _, array, _ = read_subckt(netlist_text, "cap_array")
    first = next(element for element in array if element[2] == "cap_cmim")
    side_um = first[3]["w"] * 1e6
    if abs(first[3]["l"] * 1e6 - side_um) > 1e-9:
        raise MeasureError("the array's unit is not square")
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
    idle = read_figures(runner.wait(["idle"])[0], idle_names)
    idle.update(read_figures(runner.wait(["taps"])[0], taps_names))
    for key, value in idle.items():
        print(f"{key} = {value:.4g}")
    taps = {tap: idle[f"taps_{tap}_na"] * 1e-9 for tap in model.TAPS}
    leakage = model.idle_energy(idle["idle_vref_na"] * 1e-9, idle["idle_vddd_na"] * 1e-9, taps,
                                vref, vdd, PERIOD)
    leakage = {supply: value * 1e12 for supply, value in leakage.items()}
    for supply, value in leakage.items():
        print(f"model_idle_{supply}_pj = {value:.4g}")
    energies = {}
    for name, circuit in (("built", built), ("ideal", ideal)):
        for mode, four_step in (("four", True), ("one", False)):
            model.power_up(circuit)
            result = model.conversion_energy(circuit, CODES, vref, four_step)[1:]
            vref_part = np.mean([entry["vref"] + entry["taps"] for entry in result]) * 1e12
            vddd_part = np.mean([entry["vddd"] for entry in result]) * 1e12
            vref_part += leakage["vref"]
            vddd_part += leakage["vddd"]
            energies[name, mode] = vref_part + vddd_part
            print(f"model_vref_{mode}_{name}_pj = {vref_part:.4g}")
            print(f"model_vddd_{mode}_{name}_pj = {vddd_part:.4g}")
            print(f"model_{mode}_{name}_pj = {vref_part + vddd_part:.4g}")
            if name == "built" and mode == "four":
                for tap, level in result[-1]["levels"].items():
                    print(f"model_{tap}_v = {level:.4g}")
    for name in ("built", "ideal"):
        saving = 100 * (1 - energies[name, "four"] / energies[name, "one"])
        print(f"model_saving_{name}_pct = {saving:.4g}")

    # settling and the SNDR record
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
    settling = model.settling_matrix(timing, taus, vref)
    print(f"settling_worst_uv = {settling.max() * 1e6:.4g}")
    params = model.ErrorModel(vref, sigma_unit, top_parasitic,
                              [noise[divider] for divider in NOISE_DIVIDERS],
                              [vref / divider for divider in OFFSET_DIVIDERS], curves[0], LAG_LEVELS,
                              [lags[name] * 1e-9 for name in lag_names], settling, temperature, unit,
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
        print(f"model_wall_s = {time.time() - started:.4g}")
        return

    # transistors
    runner.wait(["conversions"])
    columns = read_wrdata(folder / "conversions.dat", CONVERSION_NAMES)
    measured = transistor_figures(columns, vdd)
    transistors = (measured["vref"] + measured["vddd"]) * 1e12
    print(f"transistor_vref_four_pj = {measured['vref'] * 1e12:.4g}")
    print(f"transistor_vddd_four_pj = {measured['vddd'] * 1e12:.4g}")
    print(f"transistor_four_pj = {transistors:.4g}")
    for tap, level in measured["levels"].items():
        print(f"transistor_{tap}_v = {level:.4g}")
    errors = [int(code) - expected for code, expected in zip(measured["codes"], CODES)]
    print(f"transistor_code_error_lsb = {max(errors, key=abs)}")
    print(f"energy_error_pct = {abs(energies['built', 'four'] - transistors) / transistors * 100:.4g}")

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
    print(f"model_wall_s = {time.time() - started:.4g}")


if __name__ == "__main__":
    try:
        main("--records" in sys.argv[1:])
    except (MeasureError, KeyError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")
