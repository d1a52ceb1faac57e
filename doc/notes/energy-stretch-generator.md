# Step generator variants against the stretch saving

The stretch row save_energy_stretch asks for a saving of 25 % at typ. The energy bench at typ
(`signoff sim signoff/midstep_sar.toml energy --corner typ`, eight levels in both modes, not rerun for
this note) counts 29.32 pJ in four-step mode (vref 16.19, vddd transistors 1.436, control logic
11.69 pJ) against 37.94 pJ in one-step mode (27.25, 0.23 and 10.46 pJ), a saving of 22.7 %. The
four-step count must fall to 28.45 pJ, 0.87 pJ less, for 25 %. On the model the generator as built
costs 2.66 pJ more than ideal taps over the same eight codes, so about a third of its cost would have
to go. The tank and flying capacitances, the restore schedule and the widths of the generator's
switches and drivers were swept on the model to find how much of it they can recover.

## Method

The model bench was run once at typ (`signoff sim signoff/midstep_sar.toml model --corner typ --out
RUN`). A script kept outside the project then rebuilt the bench's energy network from the block runs in
that folder: `model.Devices` from the device runs through `device_table` and `device_names` of
`benches/model.py`, the idle energy through `model.idle_energy` from the idle and taps runs, and
`model.Circuit` on the corner's netlist, which holds the extracted generator. It gave the bench's own
figures exactly (four-step vref 16.20 and vddd 1.484 pJ with the generator as built, 14.47 and 0.497 pJ
with ideal taps, over the bench's codes). Each variant changes the text of the extracted step_generator
subcircuit before `model.Circuit` reads it:

- capacitors: the width of every 29.15 um cap_cmim of a tank or flying capacitor is multiplied by the
  factor, and so is the extracted capacitance from its nodes to vss and between its plates, which is
  mostly the Metal5 plate parasitic;
- switches: width, junction areas and perimeters of every device whose channel touches a flying node;
  drivers: those of the pline and nline drivers and of the bootstrap devices;
- schedule: the conversion events are built as `model.conversion_events` builds them, with the phase
  of each event taken from the schedule. The product's schedule (`RESTORE_HIGH`, phase a through bit
  cycles 1, 3, 4 and 6) gives the bench's figures.

Energies are the mean over the energy bench's eight codes (64 to 960 after a conversion at 512). After
power-up the taps are preset to their levels and the code list is run four times, and the last run is
measured, so every variant is judged with its tanks at their working levels. A variant's change of the
model's four-step vref plus vddd energy is added to the transistors' 29.32 pJ, and the saving is taken
against 37.94 pJ. The generator does not switch in one-step mode, and the model's one-step energy moved
by less than 1 fJ in every variant.

The drawn generator is 640.6 by 380.31 um (0.2436 mm2). Its two capacitor rows span the whole width and
are 154.15 um high each (0.1975 mm2). They are scaled with the total capacitance of the seven arrays of
25 units (the stage 1 flying capacitor is two arrays), and the remaining 0.0461 mm2 is kept.

The model settles every event completely, so it can't see a switch that is too narrow or a phase that
is too short. Narrower switches and fewer restore edges look better on it than they would on
transistors. The last column gives the model's worst tap error at the end of a conversion in the steady
state, as a pointer to the row generator_settle (at most 1 %). As built the model gives 0.36 %, against
0.271 % in the generator bench on the extracted generator (`signoff run signoff/midstep_sar.toml`, not
rerun here). The figures below were printed by the script on the block runs of the model bench run
above.

## Results at typ

| Variant | Edges | vref (pJ) | vddd (pJ) | Counted change (pJ) | Saving (%) | Area (mm2) | Area change (%) | v3q, vhalf, v1q excursion (%) | Tap error at the end (%) |
|---|---|---|---|---|---|---|---|---|---|
| as built | 6 | 15.99 | 1.484 | +0.00 | 22.73 | 0.244 | +0 | 8.4, 8.3, 21.3 | 0.36 |
| all capacitors x0.75 | 6 | 16.18 | 1.484 | +0.19 | 22.22 | 0.194 | -20 | 10.7, 10.9, 27.8 | 0.41 |
| all capacitors x1.25 | 6 | 15.91 | 1.483 | -0.08 | 22.94 | 0.293 | +20 | 7.0, 6.7, 17.3 | 0.33 |
| all capacitors x1.5 | 6 | 15.89 | 1.483 | -0.10 | 22.99 | 0.342 | +41 | 6.0, 5.6, 14.6 | 0.31 |
| all capacitors x2 | 6 | 15.95 | 1.482 | -0.04 | 22.84 | 0.441 | +81 | 4.6, 4.2, 11.1 | 0.30 |
| all capacitors x3 | 6 | 16.23 | 1.481 | +0.24 | 22.10 | 0.639 | +162 | 3.2, 2.7, 7.5 | 0.29 |
| all capacitors x4 | 6 | 16.60 | 1.481 | +0.61 | 21.13 | 0.836 | +243 | 2.4, 2.0, 5.7 | 0.28 |
| tanks x1.5 | 6 | 15.92 | 1.484 | -0.07 | 22.91 | 0.286 | +17 | 6.7, 7.2, 20.4 | 1.38 |
| tanks x2 | 6 | 15.87 | 1.484 | -0.12 | 23.05 | 0.328 | +35 | 6.1, 6.8, 19.6 | 2.69 |
| tanks x3 | 6 | 15.80 | 1.484 | -0.19 | 23.24 | 0.413 | +69 | 5.8, 6.2, 18.3 | 4.95 |
| flying x1.5 | 6 | 15.92 | 1.483 | -0.07 | 22.91 | 0.300 | +23 | 7.4, 6.6, 16.7 | 0.32 |
| flying x2 | 6 | 15.98 | 1.482 | -0.01 | 22.75 | 0.356 | +46 | 6.6, 5.5, 14.2 | 0.38 |
| flying x3 | 6 | 16.26 | 1.481 | +0.27 | 22.03 | 0.469 | +93 | 5.3, 4.0, 11.3 | 0.49 |
| stage 1 flying x0.5 (one array) | 6 | 16.16 | 1.484 | +0.17 | 22.27 | 0.215 | -12 | 9.5, 13.7, 28.1 | 1.48 |
| stage 1 flying x1.5 (three arrays) | 6 | 16.03 | 1.484 | +0.04 | 22.63 | 0.272 | +12 | 7.9, 6.4, 19.8 | 0.30 |
| schedule cycles 1, 3, 5 | 6 | 15.93 | 1.483 | -0.06 | 22.89 | 0.244 | +0 | 8.5, 8.3, 21.4 | 0.61 |
| schedule cycles 1, 3 | 4 | 15.79 | 1.160 | -0.53 | 24.12 | 0.244 | +0 | 8.6, 8.7, 24.0 | 11.46 |
| schedule cycles 1, 4 | 4 | 15.92 | 1.161 | -0.39 | 23.77 | 0.244 | +0 | 9.0, 11.6, 33.2 | 5.33 |
| schedule cycle 1 | 2 | 16.10 | 0.837 | -0.54 | 24.15 | 0.244 | +0 | 10.8, 16.1, 44.3 | 44.30 |
| schedule cycles 1, 3, 5, 7 | 8 | 16.13 | 1.807 | +0.47 | 21.50 | 0.244 | +0 | 8.4, 8.2, 21.3 | 0.27 |
| schedule cycles 1, 3, 5, 7, 9 | 10 | 16.34 | 2.130 | +1.00 | 20.09 | 0.244 | +0 | 8.4, 8.2, 21.3 | 0.25 |
| schedule following ready, cycles 1 to 6 | 12 | 16.48 | 2.453 | +1.46 | 18.88 | 0.244 | +0 | 8.4, 8.3, 20.4 | 0.18 |
| switches and drivers x0.5 | 6 | 15.97 | 1.333 | -0.18 | 23.19 | 0.244 | +0 | 8.4, 8.3, 21.3 | 0.36 |
| switches and drivers x0.75 | 6 | 15.98 | 1.409 | -0.09 | 22.96 | 0.244 | +0 | 8.4, 8.3, 21.3 | 0.36 |
| switches and drivers x1.5 | 6 | 16.01 | 1.631 | +0.17 | 22.28 | 0.244 | +0 | 8.4, 8.3, 21.3 | 0.35 |
| drivers and bootstrap devices x0.5 | 6 | 15.99 | 1.441 | -0.05 | 22.86 | 0.244 | +0 | 8.4, 8.3, 21.3 | 0.36 |
| all capacitors x2, switches x0.75 | 6 | 15.94 | 1.407 | -0.13 | 23.07 | 0.441 | +81 | 4.6, 4.2, 11.1 | 0.30 |
| all capacitors x2, cycles 1, 3 | 4 | 15.59 | 1.159 | -0.72 | 24.64 | 0.441 | +81 | 4.7, 4.4, 12.6 | 5.85 |
| flying x2, cycles 1, 3 | 4 | 15.59 | 1.158 | -0.73 | 24.65 | 0.356 | +46 | 5.9, 5.1, 15.0 | 5.26 |
| flying x2, cycle 1 | 2 | 15.44 | 0.835 | -1.20 | 25.89 | 0.356 | +46 | 6.2, 9.8, 27.2 | 27.21 |
| limit: tanks x10 | 6 | 15.69 | 1.484 | -0.30 | 23.52 | 1.005 | +313 | 4.7, 5.2, 14.7 | 10.13 |
| limit: tanks and flying x10 | 6 | 19.19 | 1.480 | +3.20 | 14.31 | 2.021 | +730 | 1.0, 1.0, 2.6 | 0.28 |
| limit: no plate parasitics | 6 | 15.54 | 1.484 | -0.45 | 23.93 | 0.244 | +0 | 8.5, 8.6, 21.2 | 0.20 |
| limit: no plate parasitics, all capacitors x2 | 6 | 15.03 | 1.482 | -0.96 | 25.25 | 0.441 | +81 | 4.6, 4.4, 10.9 | 0.11 |
| limit: no plate parasitics, all capacitors x4 | 6 | 14.77 | 1.481 | -1.23 | 25.96 | 0.836 | +243 | 2.4, 2.3, 5.5 | 0.06 |
| limit: switches and drivers x0.01 | 6 | 15.94 | 1.181 | -0.35 | 23.66 | 0.244 | +0 | 8.4, 8.3, 21.3 | 0.36 |
| limit: no plate parasitics, switches x0.01, all capacitors x4 | 6 | 14.71 | 1.179 | -1.58 | 26.90 | 0.836 | +243 | 2.4, 2.3, 5.5 | 0.06 |

The excursions are the largest distance of each tap from its level over the eight measured
conversions, relative to the level. The "schedule" rows keep phase a through the listed bit cycles and
change phase at hold and as quarter falls, as the product does. "Following ready" is the earlier
schedule with twelve edges.

## Where the generator's cost goes

The same model, with one part of the extracted generator taken away at a time (four-step, same codes):

| Case | vref (pJ) | vddd (pJ) | Total (pJ) | Against as built (pJ) |
|---|---|---|---|---|
| as built | 15.99 | 1.484 | 17.47 | 0 |
| no plate parasitics of the tanks and flying capacitors | 15.54 | 1.484 | 17.02 | -0.45 |
| switches, drivers and bootstrap devices x0.01 | 15.94 | 1.181 | 17.12 | -0.35 |
| no extracted wiring capacitance of the control lines | 15.95 | 0.921 | 16.87 | -0.60 |
| bootstrap capacitors x0.01 | 15.92 | 1.336 | 17.25 | -0.22 |
| all four together | 15.43 | 0.592 | 16.02 | -1.45 |
| ideal taps | 14.32 | 0.497 | 14.82 | -2.66 |

The 1.20 pJ left between the last two rows is the charge that the flying capacitors share with the
tanks at unequal voltages and the steps that the arrays take to taps away from their levels, with
0.09 pJ from vddd for the generator's remaining logic gates.

## Conclusion

No variant that holds its taps within 1 % reaches 25 %, at any area up to the ten times swept. The best is every tank and
flying capacitor at 1.5 times its size, which gives 22.99 % with 0.342 mm2 (+41 %). Larger capacitors
cut the charge-sharing part roughly as the inverse of their size, but their plate parasitics grow in
proportion, so at twice the size the saving falls back to 22.84 % and at four times to 21.13 %. With no
plate parasitic the same capacitors would reach 25.25 % at twice the size, but every cap_cmim carries
one. Larger tanks alone leave the taps 1.4 to 5 % off at the end of a conversion, because the flying
capacitors set the level that the taps need to hand their charge back. Each restore cycle (two edges)
costs 0.4 to 0.5 pJ, and removing one leaves the taps 5 to 44 % off. The only variant above 25 % that the
kit could build, flying capacitors at twice their size with a single restore cycle (25.89 %), leaves
v1q 27 % off. Switch and driver widths are worth at most 0.35 pJ even at a hundredth of their size, and
the generator's netlist records that switches at 0.6 times their width lost more on transistors in
charge sharing than their gates saved.

The stretch saving therefore needs the generator's switching cost cut by most of its 1.17 pJ (control
wiring 0.60, bootstrap capacitors 0.22 and switch and driver charge 0.35 pJ), which is a change of the
circuit and layout beyond this sweep, or a cut of about 3.4 pJ in the control logic, which both modes
share.

## Transistor check of the best variant

The model bench's conversion deck (power-up, a settling conversion at 512, then 160, 480 and 864, on the
extracted comparator and generator) was run by hand with ngspice on one thread, with the bench's
.spiceinit, on a copy of the corner's netlist whose generator had every tank and flying capacitor and
their plate parasitics scaled by 1.5, as in the model's variant. That netlist estimates a redrawn
generator and is no extraction of one. The as-built figures are those of the model bench run above. The
energies were read with the bench's own `transistor_figures`.

| Code | vref as built (pJ) | vref x1.5 (pJ) | Change on transistors (pJ) | Change on the model (pJ) |
|---|---|---|---|---|
| 160 | 14.36 | 14.33 | -0.03 | +0.03 |
| 480 | 20.38 | 20.34 | -0.04 | -0.09 |
| 864 | 14.28 | 14.24 | -0.04 | -0.10 |

vddd stayed at 1.436 pJ a conversion on transistors (1.484 and 1.483 pJ on the model), and the taps
ended at 0.7508, 0.5018 and 0.2508 V against 0.7509, 0.5018 and 0.2508 V as built. The transistors
confirm that 50 % more capacitance moves the four-step energy by a few hundredths of a pJ, against the
0.87 pJ that 25 % needs.

No run of the generator or energy bench with `--schematic` was made, because no variant reached 25 %
with at most 40 % more area.
