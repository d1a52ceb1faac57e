# Time steps of the whole-ADC decks

A whole-ADC run spends its CPU time evaluating the kit's PSP devices. ngspice's own statistics
(`rusage all`, from a copy of the conversion bench's deck run by hand) over power-up and the first conversion of the conversion deck at typ gave 223 s of
CPU, 191 s of it in loading the devices, with 10,790 accepted and 4,339 rejected time points and 3.4
iterations a point. Inside a bit cycle the median step was 37 ps and a 200 ns cycle took about 850
points, set by the comparator's regeneration and the 0.2 ns logic edges rather than by the maximum
step. Between conversions the maximum step sets the count, but those points converge in one or two
iterations and cost little.

## Maximum step of the staircase

The staircase deck now steps at most 5 ns, as the conversion deck already did, in place of 1 ns.
Each run below was made with `/usr/bin/time -v signoff sim signoff/midstep_sar.toml staircase
--corner CORNER`, before from a copy of the project at the commit before the change. User time
depends on the other load of the machine by 10 to 30 %, so the count of accepted points is given too.

| Corner | accepted points | CPU | codes | eoc margin | code lead | conversion | d_cosim ahead, unexplained |
|---|---|---|---|---|---|---|---|
| typ, 1 ns | 113,592 | 1637 s | all eight equal | 4.466 us | 97.16 ns | 2.034 us | 0.272 ns, 0 |
| typ, 5 ns | 71,205 | 1003 s | | 4.464 us | 97.23 ns | 2.035 us | 0.272 ns, 0 |
| slow, 1 ns | 110,161 | 1075 s | all eight equal | 3.451 us | 144.6 ns | 3.049 us | 0.204 ns, 0 |
| slow, 5 ns | 68,294 | 1008 s | | 3.448 us | 144.8 ns | 3.052 us | 0.212 ns, 0 |
| fast, 1 ns | 115,551 | 1240 s | all eight equal (65, 193, 321, 448, 577, 704, 832, 960) | 4.869 us | 79.08 ns | 1.631 us | 0.272 ns, 0 |
| fast, 5 ns | 72,419 | 1261 s | | 4.867 us | 79.14 ns | 1.633 us | 0.272 ns, 0 |

The step removes 37 to 38 % of the points but, at slow and fast, where both runs met the same load,
only -6 to +2 % of the CPU time, because the points between conversions converge in one or two
iterations. The typ pair ran under different loads and shows more. The step stays at 5 ns, since it
moves no figure, but it is no saving to count on. For the same reason the energy deck keeps its 2 ns
step: at 5 ns it would drop only cheap points, and showing that its figures hold would take four
runs of 20 to 30 minutes.

## trtol with XSPICE devices

ngspice lowers trtol from its default of 7 to 1 when a circuit holds XSPICE devices ("Reducing trtol
to 1 for xspice 'A' devices" in every whole-ADC log), and its option xtrtol sets the value used with
them. With `.option xtrtol=7` the profiling run of the first section took 125 s, with 5,877
accepted and 2,361 rejected points and the same code; the edges of ready lay at most 4 ns later after ten bit cycles. The staircase at
typ then took 572 s of CPU in place of 1637 s with the same eight codes, and the conversion deck 243 s
in place of 643 s. It is not used, for two reasons:

- The staircase at slow stopped at 59.7 us with "Timestep too small ... cause unrecorded", in its
  eighth conversion. The same deck with trtol left at 1 ran through.
- It moves the energy of a conversion. Over code 160 after a settling conversion at 512 (the model
  bench's deck at typ), vref delivered 14.47 pJ with xtrtol=7, 14.72 pJ with trtol at 1, and 14.78 pJ
  with trtol at 1 and reltol 3e-5 in place of 1e-4; vddd delivered 2.674, 2.682 and 2.684 pJ. The
  whole-ADC decks keep reltol 1e-4 and trtol 1, whose vref energy lies 0.4 % below the tighter run.

A later screen ran the model bench's transistor deck at typ (the conversion deck that
benches/model.py writes: power-up, a settling conversion at 512, then codes 160, 480 and 864), once
for each setting, as `/usr/bin/time -v ngspice -b run.sp` on a copy whose header held the options
below. Points are the data rows of the transient. The energies are those of the three conversions
after the settling one, from the reference (vref) and the logic supply (vddd). The design had changed
since the runs of the paragraph above, so their energies are not compared with these.

| Options | user time | points | vref, pJ at 160, 480, 864 | vddd, pJ a conversion | end |
|---|---|---|---|---|---|
| reltol 1e-4, trtol 1 | 664.65 s | 34,667 | 14.361, 20.384, 14.276 | 1.4360 | ran through, codes 512, 160, 480, 864 |
| reltol 1e-4, xtrtol=2 | 572.66 s | 28,680 | 14.314, 20.327, 14.230 | 1.4353 | ran through, the same codes |
| reltol 1e-4, xtrtol=3 | 132.62 s to the stop | 5,879 | | | "Timestep too small" at 3.92 us, no code read |
| reltol 1e-4, xtrtol=4 | | | | | stopped before the end, no result |
| reltol 3e-5, trtol 1 | | | | | stopped before the end, no result |

The two runs without a result were stopped during the transient, and their logs end after the
operating point. xtrtol=2 saved 13.8 % of the user time and 17 % of the points, and lowered the vref
energy of each conversion by 0.3 % and the vddd energy by 0.05 %. xtrtol=3 stopped before the
settling conversion gave a code, and xtrtol=7 was not run in this screen. Without the tighter
reference this screen gives no error of the vref energy at trtol 1. The only setting above 1 that
ran through here, xtrtol=2, saves about 14 %. Larger settings save more where they run through
(xtrtol=7 took the typ staircase from 1637 to 572 s), but xtrtol=3 stopped here, xtrtol=7 stopped the
slow staircase, and xtrtol=4 has no finished run. The whole-ADC decks keep trtol at 1.

## Linear solver

ngspice 45 here uses Sparse 1.3 unless a deck asks for KLU. The energy bench's four-step deck at slow,
cut to 17 us (power-up and the first conversion) and run by hand with `rusage all`, took 453.7 s of
analysis with Sparse (387.9 s of it loading the devices, 28.7 s factoring) and 436.3 s with `.option
klu` (375.4 and 20.8 s), with the same counts of points and iterations. The devices' load is the cost,
so the solver is left at its default.
