#!/usr/bin/env python3
"""Writes the model bench's decks whose device lists follow the design.

model_switches.sp holds every way of every bottom switch, and model_idle.sp and model_taps.sp hold
both arrays between conversions with the generator and with ideal taps.
"""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from midstep.model import STEPPED, WEIGHTS  # noqa: E402

WAYS = {"ref": 1.0, "3q": 0.75, "half": 0.5, "1q": 0.25, "low": 0.0}
# a code whose switched capacitors alternate between the sides
IDLE_CODE = 0b1010101010
RESTORE_PERIOD = 200e-9
WARM_UP_PULSES = 6
GENERATED = "* written by benches/gen_model_decks.py, do not edit"


def switch_ways():
    """Name, weight, way and tap fraction of every way of every bottom switch."""
    result = []
    for index, weight in enumerate(WEIGHTS):
        ways = WAYS if index < STEPPED else {way: WAYS[way] for way in ("ref", "low")}
        result += [(f"{way}_{weight}", weight, way, fraction) for way, fraction in ways.items()]
    return result


def switches():
    lines = ["midstep-sar model bench, on-resistance of every way of every bottom switch, 10 mV off its tap",
             GENERATED, "",
             "vvddd vddd 0 {vdd}", "vvref vref 0 {vref}", "vv3q v3q 0 {0.75*vref}",
             "vvhalf vhalf 0 {0.5*vref}", "vv1q v1q 0 {0.25*vref}", "vin in 0 {0.5*vref}", "vhi hi 0 {vdd}"]
    for index, weight in enumerate(WEIGHTS):
        lines += ["", f"* weight {weight}"]
        for name, _, way, fraction in [row for row in switch_ways() if row[1] == weight]:
            sign = "-" if way == "ref" else "+"
            lines.append(f"vb_{name} b_{name} 0 {{{fraction}*vref{sign}0.01}}")
            enables = {"ref": "0", "3q": "0", "half": "0", "1q": "hi", "low": "hi"}
            enables[way] = "hi" if way in ("ref", "3q", "half") else "0"
            if index < STEPPED:
                lines.append(f"xsw_{name} b_{name} in vref v3q vhalf v1q 0 {enables['ref']} {enables['3q']} "
                             f"{enables['half']} {enables['1q']} {enables['low']} vddd 0 bottom_switch5 "
                             f"weight={weight}")
            else:
                lines.append(f"xsw_{name} b_{name} in vref 0 {enables['ref']} {enables['low']} vddd 0 "
                             f"bottom_switch2 weight={weight}")
    names = " ".join(row[0] for row in switch_ways())
    lines += ["", ".control", "set num_threads=1", "op", f"foreach name {names}",
              "  let resistance = 0.01/abs(i(vb_{$name}))", '  echo "r_{$name}_ohm = $&resistance"', "end",
              "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def side_ports(side):
    """dac_side enables of one side with IDLE_CODE's switched capacitors on their low ways."""
    low = [((IDLE_CODE >> (9 - bit)) & 1) == (side == "n") for bit in range(9)]

    def level(on):
        return "vddd" if on else "0"

    ports = [level(not bit) for bit in low]
    ports += [level(False)] * STEPPED * 2
    ports += [level(True)] * STEPPED
    ports += [level(not bit) for bit in low]
    ports += [level(True)]
    return " ".join(ports)


def idle(generator):
    title = "the generator" if generator else "ideal taps"
    lines = [f"midstep-sar model bench, idle currents of the arrays and bottom switches with {title}",
             GENERATED, ".include $ROOT/ip/dac_side.spice", "",
             "vvref vref 0 {vref}", "vvddd vddd 0 {vdd}", "vin in 0 {vref/2}", "vboost boost 0 0", "",
             f"* code {IDLE_CODE:010b}, each switched capacitor on its low way and the others on vref"]
    for side in "pn":
        lines.append(f"rtop{side} top{side} 0 1g")
        lines.append(f"xdac{side} top{side} in boost vref v3q vhalf v1q vddd 0 {side_ports(side)} dac_side")
    if generator:
        points = ["0 0"]
        for cycle in range(WARM_UP_PULSES):
            rise = 20e-9 + cycle * RESTORE_PERIOD
            fall = rise + RESTORE_PERIOD / 2
            points += [f"{rise:.4e} 0", f"{rise + 0.2e-9:.4e} {{vdd}}", f"{fall:.4e} {{vdd}}",
                       f"{fall + 0.2e-9:.4e} 0"]
        settled = 20e-9 + WARM_UP_PULSES * RESTORE_PERIOD + 0.4e-6
        stop = settled + 0.5e-6
        lines += ["",
                  "* started with uic and left in phase b at once, the generator's gates stay off their working",
                  "* levels and its vref current reads ten times that of the whole ADC between conversions, so",
                  f"* restore pulses {WARM_UP_PULSES} times first",
                  "vrestore restore 0 pwl(" + " ".join(points) + ")",
                  "xgen vref v3q vhalf v1q restore vddd 0 step_generator",
                  ".ic v(v3q)={0.75*vref} v(vhalf)={0.5*vref} v(v1q)={0.25*vref}",
                  "+ v(xgen.fly1_top)={0.5*vref} v(xgen.fly1_bottom)=0",
                  "+ v(xgen.fly2_top)={0.5*vref} v(xgen.fly2_bottom)={0.25*vref}",
                  "+ v(xgen.fly3_top)={vref} v(xgen.fly3_bottom)={0.75*vref}"]
        sources = {"vddd": "vvddd", "vref": "vvref"}
        prefix = "idle"
    else:
        settled, stop = 0.5e-6, 1e-6
        lines += ["", "vtap_3q v3q 0 {0.75*vref}", "vtap_half vhalf 0 {0.5*vref}", "vtap_1q v1q 0 {0.25*vref}"]
        sources = {"vddd": "vvddd", "vref": "vvref", "v3q": "vtap_3q", "vhalf": "vtap_half", "v1q": "vtap_1q"}
        prefix = "taps"
    lines += ["", ".control", "set num_threads=1", f"tran 1n {stop:.4e} uic"]
    for name, source in sources.items():
        lines += [f"meas tran current_{name} avg i({source}) from={settled:.4e} to={stop:.4e}",
                  f"let nanoamps = -current_{name}*1e9", f'echo "{prefix}_{name}_na = $&nanoamps"']
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


DECKS = {"model_switches.sp": switches, "model_idle.sp": lambda: idle(True),
         "model_taps.sp": lambda: idle(False)}


if __name__ == "__main__":
    for name, writer in DECKS.items():
        (ROOT / "benches" / name).write_text(writer())
