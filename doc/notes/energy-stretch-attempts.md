# Energy saving against its stretch goal

save_energy_stretch asks for a saving of 25 % at typ on the specification's count: vref and the whole
vddd rail, which holds the bottom-switch and generator drivers and every instance of the routed control
logic with its leakage. On that count the design first gave 11.9 % (45.90 against 52.09 pJ at typ), and
three rounds of work have taken it to 22.43 % (29.32 against 37.79 pJ, the energy bench in the
clean-clone runs of `.ci/run` on commits 9bd2ec8 and fb0af95). Each round is recorded in its own note, and the figures below are from the runs named
there.

| Attempt | What changed | Four-step part before, after (typ) | Note |
|---|---|---|---|
| 1. control logic without clock trees, enable latches and unneeded buffers | grouped self-timed nets with sized buffers, pointer moved only while its decision clock is low, no clock tree | logic 26.66, 11.75 pJ (one-step 24.73, 10.46 pJ) | Control logic: energy of the self-timed nets; design review findings 22 and 23 |
| 2. further control-logic variants | eleven variants of gates, mapping, latches and mode gates, from 11.75 to 11.53 pJ at best; 11.69 pJ as built, after the code returned to flip-flops | logic 11.75, 11.69 pJ | Control logic: energy of the variants after the review; design review finding 24 |
| 3. step generator for energy | resized switches, the restore schedule of six edges that change phase at falling quarters, the interlock, the control wiring; then a model sweep of tank and flying capacitance, schedule and switch widths with a transistor check | vref plus vddd transistors 19.24, 17.63 pJ; the sweep's best variant 0.10 pJ lower at 41 % more area | Generator restore schedule; Generator control-line wiring; Step generator variants against the stretch saving |

The saving needs the four-step count about 0.9 pJ lower with the one-step baseline as it is. The
generator as built costs about 2.7 pJ over ideal taps on the model, and 1.17 pJ of it is its own
switching (control wiring 0.60, bootstrap capacitors 0.22, switch and driver charge 0.35 pJ), which a
larger generator does not remove. The control logic is 40 % of the four-step count and 28 % of the one-step count, so a cut
there that both modes share must be about 3.4 pJ to give 25 %. Neither fits a change of sizes, so the
row stays on the pending list with its best figure.
