# Gate charge in the model's vddd energy

The model's vddd part read 3.45 pJ a conversion at typ over the staircase codes against 2.68 pJ on
transistors, and 2.70 against 2.12 pJ at slow, while its vref part agreed within 1.5 %. The row agree
did not show it, because it compared the total of one conversion and vref dominates.

## Where the charge went

A copy of the model bench's transistor deck at typ (power-up, a settling conversion at 512, then
code 160) gave every device of the bottom switches, the step generator and the decoupling that
touches vddd its own 0 V source, and the energy of each was integrated over the period of code 160.
The same split netlist went through the model with each of those sources booked apart. Both scripts
were run by hand from the model bench's folder and are not kept.

| Group | transistors (fJ) | model before (fJ) | model after (fJ) |
|---|---|---|---|
| generator, all devices | 2201 | 2859 | 2180 |
| pline pull-ups (xpa_up, xpb_up) | 390, 390 | 566, 572 | 388, 380 |
| nline pull-ups (xna_up, xnb_up) | 222, 232 | 307, 287 | 242, 231 |
| bootstrap precharge (xbpre_a, xbpre_b) | 211, 223 | 259, 277 | 214, 226 |
| bottom switches of both arrays | 480 | 590 | 524 |
| vhalf way drivers (xhalf1_up, xhalf2_up) | 67, 141 | 81, 184 | 62, 169 |
| vref way pull-ups (xref_up) | 136 | 168 | 152 |
| total | 2682 | 3449 | 2703 |

## Cause

The model gave every MOS one gate capacitance, taken from a device run that swings the gate over the
supply with drain, source and bulk on the rail, and placed it as two fixed capacitors from the gate to
the drain and to the source. A switch whose channel sits at a tap holds much less charge than one on
the rail. A 10 um by 2 um lv pmos draws 116 fC with its channel at 0.75 V against 220 fC on the rail,
and an lv nmos 123 fC at 0.5 V against 241 fC. The pline drivers load the 24 um of pmos switches of
the generator at vref and v3q, so they read 45 % high. The fixed capacitors also coupled the gate of
an off device to its moving drain through the whole channel, where only the overlap couples.

## Fix

A MOS gate now has its overlap and fringe capacitance to drain and source at all times. While the
device conducts, a channel capacitor C_ox W L joins gate and channel, and its gate charge is
C_ox W L (v_gate - v_channel - offset). The offset makes the charge at the gate's on level equal to
the device run's at the channel's level, less the overlap. A channel that turns on draws its charge
from the groups of its gate and its channel, and one that turns off hands it back, so a floating
plate takes the injected charge.

The device run (`benches/model_devices.sp`) swings the gate of each type at its shortest length and
at 2 um with the channel on its rail and held at vref/4, vref/2, 3vref/4 and vref. The overlap is the
edge term of that fit where the channel never conducts (vref for nmos, vref/4 for pmos), and C_ox
comes from the long device's swing to vdd/2. The run is made with pre_layout=1 for the schematic
devices and pre_layout=0 for the extracted comparator and generator, whose overlap and fringe the
extracted wiring carries; their short devices draw 24 to 38 % less gate charge.

With the same split the model reads 2.70 pJ against 2.68 pJ on transistors, as in the last column.
The per-conversion comparison of the model bench, run with `signoff sim signoff/midstep_sar.toml model
--corner CORNER` for each corner, gave:

| Corner | code | vref transistors, model (pJ) | vref error | vddd transistors, model (pJ) | vddd error | total error |
|---|---|---|---|---|---|---|
| typ | 160 | 14.72, 14.58 | -0.95 % | 2.682, 2.736 | +2.01 % | -0.50 % |
| typ | 480 | 20.76, 20.63 | -0.62 % | 2.682, 2.736 | +2.00 % | -0.32 % |
| typ | 864 | 14.66, 14.51 | -1.01 % | 2.682, 2.736 | +2.01 % | -0.54 % |
| slow | 160 | 16.28, 15.83 | -2.77 % | 2.122, 2.165 | +2.06 % | -2.21 % |
| slow | 480 | 22.92, 22.47 | -1.93 % | 2.122, 2.165 | +2.04 % | -1.59 % |
| slow | 864 | 16.20, 15.75 | -2.81 % | 2.122, 2.165 | +2.06 % | -2.25 % |
| fast | 161 | 14.09, 14.03 | -0.43 % | 4.468, 4.517 | +1.10 % | -0.06 % |
| fast | 480 | 19.52, 19.47 | -0.26 % | 4.468, 4.517 | +1.09 % | -0.01 % |
| fast | 864 | 14.04, 13.96 | -0.55 % | 4.468, 4.517 | +1.10 % | -0.15 % |

energy_error_pct, the largest error of a total, is 0.54, 2.25 and 0.15 % at typ, slow and fast.
The fast corner converted 161 for 160, and the model converts the codes that the transistors made.
Before the fix the model's vddd part read 23 % high at fast (5.52 against 4.47 pJ for code 160). The
SNDR of the same runs is unchanged (60.61, 60.71 and 59.66 dB at typ, slow and fast).
