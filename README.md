# midstep-sar

midstep-sar is a 10-bit differential SAR ADC hard macro in IHP SG13G2 for the sensor channel of a
wearable patch. It converts at 125 kS/s from a 1.2 V supply (1.08 to 1.32 V, -20 to 85 C) against a
1.0 V reference from the board. Its main figure is the DAC energy per conversion. The DAC switches
monotonically, and the five largest capacitors of each side are discharged in four steps through taps
at 3vref/4, vref/2 and vref/4 that an on-chip switched-capacitor generator holds. The charge that the
arrays hand to the taps is pushed back into the reference. A static pin forces one-step discharge, which
serves only as the energy baseline.

```
 inp --[input ways, bootstrapped]--+                                         +-- topp --+
                                   |-- cap_array p (b256..b1, dummy) --------+           |
 vref v3q vhalf v1q vss --[bottom_switch5 x5, bottom_switch2 x5]             |      comparator -- ready_detector -- ready
          ^                                                                  |           |                            |
    step_generator <-- restore                      sample_switch -----------+  top      |            delay_line <----+
                                                    (top switches, bootstraps)   plates  +-- clk <-- (quarter, clk)
 inn --[input ways, bootstrapped]-- cap_array n (mirror of side p) ---------------- topn
 sar_control: ready, quarter, outp, hold -> way enables, run, restore, eoc, code
```

The analog blocks are hand-written SPICE subcircuits in `ip/`, one a file, on the kit's sg13_lv MOS,
cap_cmim and rhigh devices. The arrays and the two levels above the leaf blocks (`dac_side`,
`midstep_sar`) are regular netlists written by `ip/gen_cap_array.py` and `ip/gen_top.py`. The control
logic is one SystemVerilog design, `rtl/sar_control.sv`, which acts in ngspice through d_cosim and
Verilator. The datasheet is `doc/datasheet.rst`.

## Results

Every figure comes from transistors in ngspice, in the run named beside it, except those of the model
bench, which come from the Python model with its parameters from block runs at the same corner. The
comparator and the step generator with its tanks are drawn, and every bench that holds them simulates
their extracted netlists (capacitance only); the other blocks are schematics with estimated wire loads.
Unless a line says otherwise, the figures were printed by `signoff run signoff/midstep_sar.toml` in the
run of `.ci/run` on a clean clone that the end of this section describes.

Rows of the specification, four-step mode, with the inputs' common mode at exactly vref/2:

| Row | Limit | Bench | typ | slow | fast |
|---|---|---|---|---|---|
| function_typical, code error of one conversion | at most 2 LSB | conversion | 0 LSB | | |
| function, code error of one conversion | at most 2 LSB | conversion | 0 LSB | 0 LSB | 1 LSB |
| convert, staircase error from the endpoint line | at most 2 LSB | staircase | 0 LSB | 0 LSB | 0.571 LSB |
| finish_in_time, end-of-conversion margin | at least 1 us | staircase | 4.46 us | 3.45 us | 4.87 us |
| save_energy, saving against one-step on the specification's count | at least 15 % | energy | 22.43 % | | |
| save_energy_stretch | at least 25 % | energy | 22.43 % (missed) | | |
| sip_power, total power at 125 kS/s | at most 10 uW | energy | 4.77 uW | | |
| match, comparator offset sigma, 40 seeds, extracted comparator, largest of five common modes from vref/2 to vref/32 | at most 6 mV | offset | 2.23 mV | 2.04 mV | 2.88 mV |
| generator_settle, worst tap error from empty tanks, extracted generator | at most 1 % | generator | 0.359 % | 0.429 % | 0.122 % |
| resolve, SNDR at -0.5 dBFS near Nyquist, lowest of 20 mismatch draws, model with each offset held at its vref/32 value for the last five decisions | at least 56 dB | model | 60.61 dB | 60.68 dB | 59.80 dB |
| resolve_stretch | at least 58 dB | model | 60.61 dB | 60.68 dB | 59.80 dB printed, fails once the offset below vref/32 is counted |
| agree, model's four-step energy against the transistors, worst of three conversions | at most 15 % | model | 0.94 % | 4.95 % | 0.92 % |
| logic_bench, failures of the self-checking logic bench | at most 0 | logic | 0 | | |
| logic_reset, outputs unknown after reset in Icarus | at most 0 | logic | 0 | | |
| flow_routed, router, DRC and antenna violations of the routed control logic | at most 0 | flow | 0 | | |
| flow_setup, worst setup slack at the slow Liberty with a 5 % derate | at least 0 | flow | 0.131 ns | | |
| flow_hold, worst hold slack at the fast Liberty with a 5 % derate | at least 0 | flow | 0.080 ns | | |

Monotonic switching lowers the top plates' common mode by about vref/2 during a conversion, so with the
inputs at vref/2 the last five decisions lie below vref/32 and the tenth falls to about 0 V. The offset
bench's five common modes stop at vref/32, and the model holds each seed's offset curve at its vref/32
value below it, so neither match nor resolve counts the larger offset of those five decisions. Counted
at their common modes, the SNDR at fast falls below the stretch goal of 58 dB, so resolve_stretch fails
there, while resolve still holds at typ, slow and fast. With the inputs' common mode 50 mV above vref/2
the last decisions go below vss, where the offset moves further, and resolve fails at typ, slow and fast.
Those results come from runs outside the sign-off whose decks are not in the project (the offset deck
with its levels taken below vss, the model fed with the offset curves it gave, and the whole ADC on
transistors at the higher common mode), and the note "Comparator offset below vref/32" describes them.

The project's own rows:

| Row | Limit | Bench | typ | slow | fast |
|---|---|---|---|---|---|
| flow_pulses, extra or missing pulses on the way enables and restore, routed netlist with annotated delays at slow and fast | at most 0 | flow | 0 | | |
| code_before_eoc, code settled before eoc rises | at least 20 ns | conversion | 97.2 ns | 144.8 ns | 79.1 ns |
| cosim_conversion, cosim_staircase, reports of the logic ahead of the analog time at no input edge of an accepted time point | at most 0 | conversion, staircase | 0 | 0 | 0 |
| settle, worst residue of a bottom plate at a later decision, model with this corner's ways and timing | at most 100 uV | settling | 0.20 uV | 0.15 uV | 0.46 uV |
| sampling_oxide, largest held gate-source or gate-drain voltage | at most 1.6 V | sampling | 1.237 V | 1.193 V | 1.322 V |
| sampling_drain_source, largest held drain-source voltage | at most 1.6 V | sampling | 1.200 V | 1.120 V | 1.320 V |
| generator_oxide, extracted generator | at most 1.6 V | generator | 1.400 V | 1.368 V | 1.502 V |
| generator_drain_source, extracted generator | at most 1.6 V | generator | 1.212 V | 1.114 V | 1.323 V |
| generator_non_overlap, smallest gap between the two phases' switch gates | at least 1 ns | generator | 2.98 ns | 3.98 ns | 2.67 ns |

The generator bench also prints each tap's largest excursion from its level during a conversion,
beside generator_settle and without a row of its own: v3q +8.8, +8.8 and +8.8 %, vhalf +15.7, +9.6 and
+17.3 %, and v1q +23.6, +27.0 and +22.9 % at typ, slow and fast.

The drawn blocks are signed off alone by `signoff run signoff/comparator.toml` and `signoff run
signoff/step_generator.toml`, each with zero DRC errors in the kit's deck, an LVS match, the project's own
measure of the kit rules LU.b and the wide-line spaces, and one row on the extracted block at every corner:
the comparator's decision at 1 mV and vref/32 common mode, 13.7, 19.7 and 10.1 ns at typ, slow and fast
against at most 30 ns, and the generator's worst tap error with its tanks preset 2% low, 0.359, 0.429 and
0.122 % against at most 1%. The comparator is 1868 um2 and the generator 0.2436 mm2. The comparator's
configuration also holds the planted layout fault, and the whole ADC's the planted circuit faults.

Energy per conversion at typ, over the same eight levels in both modes. The saving counts what the
specification counts: vref and the whole vddd rail, which holds the bottom-switch and generator drivers
and every instance of the routed control logic with its leakage. The logic parts are OpenSTA report_power
estimates of the routed netlist with its parasitics, which the energy bench routes itself:

| Part | four-step | one-step |
|---|---|---|
| vref | 16.19 pJ | 27.13 pJ |
| vddd transistors (bottom-switch and generator drivers) | 1.44 pJ | 0.20 pJ |
| control logic, routed, with leakage | 11.69 pJ | 10.46 pJ |
| counted for the saving | 29.32 pJ | 37.79 pJ |
| vdda (comparator, ready detector, delay line, sampling switch) | 8.82 pJ | 8.84 pJ |
| total | 38.14 pJ, 4.77 uW | |

The control logic's 11.69 pJ splits into flip-flops 4.51, other register logic 3.33, sequencers 2.19,
the port buffers of ready and quarter 0.58, other buffers 0.42, input port buffers 0.31 and leakage
0.37 pJ. `signoff sim signoff/midstep_sar.toml energy --corner slow` and `--corner fast` on commit 290e75a
gave savings of 22.74 % and 19.02 % and total power of 4.61 and 6.02 uW on the same count.

The saving meets its row and misses the stretch goal of 25 %. Earlier releases of this README gave
22.42 %, a figure that counted the sequencers but left out the SAR register and its clock trees, which
share the sequencers' supply. On the specification's count that design saved 11.9 % (45.90 against
52.09 pJ). The control logic has since lost its clock trees, enable latches and unneeded buffers (26.66
to 11.69 pJ in four-step mode), and the step generator was resized and rescheduled for energy (vref and
vddd transistors 19.24 to 17.63 pJ in four-step mode, with the generator grown from 0.181 to
0.2436 mm2). With ideal taps the model gives 14.97 pJ for those two parts, so the generator as built
costs 2.66 pJ. The energy split at slow and fast, device voltages, nodes against the rails, the
crossings of the ranges and the layouts are in the datasheet. Everything that is not met or not built
yet is listed in `signoff/pending`.

The planted circuit fault, `tests/faults/hold_gate_long_switches.patch` (a fault of the whole ADC's
configuration), makes the hold gate take its delay from its two switching pull-up devices, made long,
with the always-on device made short. The node between them then floats as both turn off and is kicked
above vdda, so xhdp2 holds more than 1.6 V drain to source, which the row sampling_drain_source catches.
The second planted circuit fault, `tests/faults/low_way_narrow.patch`, draws the b256 low way of
bottom_switch5 ten times narrower. The settling bench (`benches/model.py --settling`) reads the way
resistances from a switch deck and the bit timing from the loop deck, and the model's residue of a
bottom plate at the next decision rises from 0.20 to 0.46 uV to between 57,380 and 64,400 uV at the
three corners, which the project's row settle (at most 100 uV) catches in about 15 s a corner. The planted layout fault,
`tests/faults/pair_gate_crossed.patch` in the comparator's configuration, puts the gate of one input-pair
finger on inn instead of inp, which LVS catches.

The command bench model (`benches/model.py`) runs the model of errors, noise and energy at each corner.
It simulates its blocks itself from plain decks in `benches/` (comparator noise and offset against common
mode, sampling lag, way resistances, the loop's timing, device capacitances and idle currents) and four
conversions of the whole ADC on transistors (a settling conversion at 512, then 160, 480 and 864), and
prints the SNDR over 20 mismatch draws and the model's vref and vddd energy of each conversion against
the transistors', with agree on the worst of the three. `make records` runs the longer records of the model (linearity over every code, a
65536-point spectrum) outside the sign-off. The command bench flow (`benches/flow.py`) takes sar_control
through the kit's stock OpenROAD flow, reads its violations and its slack at the slow and fast Liberty,
and counts the pulses of the routed netlist with annotated delays in Icarus. The datasheet gives both in
full.

The command bench logic (`benches/logic_bench.py`) builds two testbenches of sar_control from source.
The Verilator testbench closes the loop through a behavioural model of the two arrays' charge, the
comparator and the delay line, converts the same 331 inputs in each mode at three loop timings (D of 40,
93 and 160 ns), and checks every code and the sequence of every way enable, restore, run and eoc. It then
converts eight codes with a stray ready pulse after the tenth decision at each level of outp, and three
codes with a dip on ready, a dip on quarter and a runt on ready at six of the decisions, where only the
capacitor being decided may move and the code and eoc must hold. The Icarus testbench holds rst_n low
with the other inputs unknown or at either level, in 128 combinations, and counts the outputs that are
still unknown. In the clean-clone run below, the logic bench printed 0 failures in 882 conversions at
each of the three loop timings (2646 in all), with 192 stray-pulse, 11,880 runt and 72 residual-hazard
checks, and 0 unknown outputs. The planted logic fault, `tests/faults/sequencer_steps_swapped.patch`,
swaps the quarter terms of the 3q and half decodes. Every code stays right, and the check of the way
sequence catches it with 2155 failures at each loop timing.

The whole of `.ci/run` on a clean clone of commit a81dfdc, run as `/usr/bin/time -v bash .ci/run` with
an empty HOME on this machine's eight cores with nothing else running, took 28 min 57 s of wall time and
11,374 s (190 min) of CPU time, and ended with exit status 0 and SIGNOFF PASS for the whole ADC, the
comparator and the step generator. `make test` took 45 s, the whole ADC's configuration 27 min 42 s
(11,232 s of CPU, of which 78 s of wall time for the three planted faults), the comparator's 8 s and the
generator's 18 s. It meets the aim of 30 minutes on eight cores and misses that of 120 CPU minutes,
which stands in `signoff/pending`: about 63 whole-ADC conversions on transistors and the 40-seed offset
bench at three corners set the time. On a machine with two cores the same work would take at least
95 minutes of the landing's 120. Every figure above is the same in that run and in the earlier
clean-clone runs of commits fb0af95 (32 min 34 s, with one other bench sharing the machine for its first
ten minutes) and d26f83c (28 min 15 s, 184 CPU minutes). The commits after a81dfdc change the documents
and one docstring of the model. A clean-clone run of commit cf54ccf, made the same way, took 20 min 20 s
of wall time and 7,664 s (128 min) of CPU time, with the same verdicts and the same worst figure and
range of every row. The cause of its shorter time on the same work was not analysed.

## Getting started

On a fresh machine with the tools listed below, this runs one conversion bench at the typical corner
(three conversions from power-up, about 9 to 11 minutes on one core):

```
make conversion
```

and this runs the tests:

```
make test
```

Both install the Python packages of `requirements.txt` and build the control logic first.

## Tools

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Yosys, Icarus Verilog, OpenSTA (`sta`),
OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (default /opt/orfs/flow), Magic and KLayout, the
IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with the packages of `requirements.txt`, and `signoff`, the
sign-off command that judges every figure against the specification. `signoff run
signoff/midstep_sar.toml` ends in one verdict line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| `ip/` | leaf subcircuits, the generated array and top levels with their scripts |
| `rtl/` | control logic and its d_cosim wrapper |
| `layout/` | Magic scripts of the drawn blocks, one a cell, and the post-step that adds the rhigh implant layers to their GDS |
| `benches/` | ngspice decks and the command benches (energy, logic power, model, flow with its constraints in `benches/flow/`, logic bench with its testbenches in `benches/logic/`) |
| `midstep/` | the model of errors, noise and energy, and the measurement code (codes, endpoint fit, energy, spectrum, flow reports) |
| `tests/` | pytest tests, with their own inputs in `tests/cases/` |
| `signoff/` | sign-off configurations (the whole ADC, each drawn block alone, the crossings and the model's records), the locked limits and the pending list |
| `doc/` | datasheet with its figures, the scripts that draw them from run folders (needs matplotlib) and from a GDS file, design review table and design notes |
