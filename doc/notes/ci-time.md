# CPU time of the landing check

Every figure below is the user time of one run, measured with `/usr/bin/time -v signoff sim
signoff/midstep_sar.toml BENCH --corner CORNER` on this machine while other work shared it, so a
figure can move by 10 to 30 % between runs. The before column is the project at the commit before
these changes, run from a copy. The offset bench's before column is its earlier deck of 52 servo
cycles, run again from a copy at all three corners. The energy bench holds two ngspice runs and the
flow; its decks were run by hand one at a time, and its logic power step and the configurations of the
drawn comparator and generator (DRC, LVS, extraction and their rows) were not measured.

| Bench | corner | before | after | where the time goes |
|---|---|---|---|---|
| staircase | typ, slow, fast | 1637, 1075, 1240 s | 1003, 1008, 1261 s | eight whole-ADC conversions; 5 ns step between conversions |
| conversion | typ, slow, fast | 643, 350, 384 s | unchanged | three whole-ADC conversions from power-up |
| energy | typ | 1551 s (four-step deck) + 1255 s (one-step deck) + 138 s (flow) | unchanged | nine whole-ADC conversions in each mode at a 2 ns step |
| model | typ, slow, fast | 714 s (typ) | 715, 716, 807 s | now four whole-ADC conversions (545 s at typ), block runs beside them |
| settling | typ, slow, fast | | 15, 14, 14 s | switch, integration and loop decks |
| offset, 40 seeds | typ, slow, fast | 1246, 1103, 1192 s | 790, 788, 739 s | 33 servo cycles of the comparator at a 0.8 ns step, in place of 52, 18 to 20 s a seed |
| generator | typ, slow, fast | 58, 56, 54 s | unchanged | |
| sampling | typ, slow, fast | 50, 50, 56 s | unchanged | |
| loop | typ, slow, fast | 11, 8, 10 s | unchanged | |
| logic | | 28 s | unchanged | |
| flow | | 138 s | unchanged | |
| fault low_way_narrow | three corners | the model bench, about 2140 s | the settling bench, 43 s | |
| fault hold_gate_long_switches | three corners | the sampling bench, 156 s | unchanged | |
| fault sequencer_steps_swapped | | the logic bench, 28 s | unchanged | |
| make test, clean copy | | 56 s | 46 s in the clean-clone run below | build and 237 tests |

The model bench before was measured at typ only, and the sums take that figure for slow and fast.
The before sums take 1151 s, the offset bench's earlier figure at typ, for each of its three corners,
and the after sums its three figures above.

| Sum | before | after |
|---|---|---|
| rows of the whole ADC | 240 min | 212 min |
| planted faults | 39 min | 4 min |
| make test | 1 min | 1 min |
| total, without the drawn blocks' configurations and the logic power step | 280 min | 217 min |

## Projection

On eight cores the rows' longest runs are the energy bench (its four-step deck alone takes 26 minutes
of wall time) and the staircase at fast (21 minutes), and 212 CPU minutes spread over eight cores take
27 minutes, so the rows still take 30 to 35 minutes. The faults now add about 3 minutes where they
added 19, which puts `.ci/run` near 35 to 40 minutes, against 51 minutes 43 seconds before. On two
cores the same work takes at least 217 / 2 = 109 minutes before the drawn blocks' configurations,
which leaves about 11 minutes of the 120-minute landing for those configurations and for the runs that
do not divide evenly between two cores, so the landing is not assured. Neither the aim of 30 minutes
on eight cores nor that of 120 CPU minutes is reached.

## What would reach them

About 63 whole-ADC conversions on transistors make up about 150 of the 217 minutes (24 in the
staircase, 9 in the conversion bench, 18 in the energy bench, 12 in the model bench), at 1.5 to 3
minutes each, almost all of it in evaluating the kit's PSP devices. Their counts are the
specification's or the rows' own, and the model bench needs a settling conversion, because a preset of
the tanks does not hold at power-up (note "Run time of the model bench"). The one setting found that halves a
conversion, xtrtol=7, stopped the slow staircase and moved the energy of a conversion by 2 %
(note "Time steps of the whole-ADC decks"). xtrtol=2, the only larger setting that ran through in a later
screen, saves about 14 % of a conversion. The offset bench was the other large item, 59 minutes over
120 runs, and now takes 39. Its servo starts at a 16 mV step at vref/2 and at a 4 mV step from the
result of the level before at the four lower common modes, 33 cycles in place of 52, and each level's
figure moved by less than the servo's 0.25 mV resolution (the note Comparator offset servo, section
Before and after). Its row's figure offset_mv is the largest offset over the five common modes of a
seed, not the one at vref/32 alone (seed 14 at typ has its largest, 1.37 mV, at vref/4 and 0.88 mV at
vref/32), so the bench cannot drop common modes without changing what the row measures, and a shorter
clock period would remove few time points, because most of them lie at the clock edges and the
decision.

`.ci/run` now prints the wall, user and system time of `make test` and of each configuration's
`signoff run`, so the landing's own log gives these figures.

## Clean-clone run

`/usr/bin/time -v bash .ci/run` on a clean clone of commit fb0af95, with an empty HOME, on this
machine's eight cores, took 32 min 34 s of wall time and 12,488 s of user and 56 s of system time
(209 CPU minutes), with SIGNOFF PASS for all three configurations. A hand-run crossing bench shared
one core with it for its first ten minutes.

| Step | wall | CPU (user + system) |
|---|---|---|
| `make test` | 46 s | 46 s |
| `signoff run signoff/comparator.toml` | 9 s | 24 s |
| `signoff run signoff/midstep_sar.toml` | 1876 s | 12,397 s |
| of which the rows | 1785 s | |
| of which the planted faults | 90 s | |
| `signoff run signoff/step_generator.toml` | 20 s | 74 s |

signoff prints no CPU time for a bench. The wall time of each run below is taken from the first and
last file times of its run folder; each is one ngspice thread, except the energy bench (its two decks
and the flow side by side) and the model bench (its block runs two at a time beside its conversions),
and every run met the load of the others.

| Bench | typ | slow | fast |
|---|---|---|---|
| staircase | 1399 s | 1353 s | 1382 s |
| conversion | 546 s | 475 s | 580 s |
| energy | 1605 s | | |
| model | 731 s | 683 s | 738 s |
| offset, 40 seeds | 2366 s over the 120 runs of the three corners | | |
| generator | 52 s | 61 s | 56 s |
| sampling | 67 s | 50 s | 51 s |
| settling | 17 s | 11 s | 13 s |
| logic | 52 s | | |
| flow | 131 s | | |

On two cores the same 209 CPU minutes take at least 105 minutes, which leaves little of the
120-minute landing, and both aims stay missed.

The same check on a clean clone of commit d26f83c, whose benches and circuits are those of fb0af95 with
the model bench's repeated constants removed, ran with nothing else on the machine. It took 28 min 15 s
of wall time and 11,015 s of user and 52 s of system time (184 CPU minutes), and every figure of the
report was the same as in the run above.

| Step | wall | CPU (user + system) |
|---|---|---|
| `make test` | 43 s | 44 s |
| `signoff run signoff/comparator.toml` | 7 s | 21 s |
| `signoff run signoff/midstep_sar.toml` | 1621 s | 10,926 s |
| of which the rows | 1534 s | |
| of which the planted faults | 87 s | |
| `signoff run signoff/step_generator.toml` | 18 s | 71 s |

| Bench | typ | slow | fast |
|---|---|---|---|
| staircase | 1213 s | 1143 s | 1177 s |
| conversion | 458 s | 434 s | 485 s |
| energy | 1386 s | | |
| model | 646 s | 581 s | 613 s |
| offset, 40 seeds | 2116 s over the 120 runs of the three corners | | |
| generator | 45 s | 47 s | 48 s |
| sampling | 48 s | 45 s | 41 s |
| settling | 12 s | 11 s | 12 s |
| logic | 42 s | | |
| flow | 113 s | | |

It meets the aim of 30 minutes on eight cores, with the energy bench's four-step deck and the
staircases as its longest runs, and misses that of 120 CPU minutes. On two cores the same work takes at
least 92 minutes of the 120-minute landing.

A third clean-clone run, of commit a81dfdc (one settle for both charge networks of the model, and a
test helper), printed the same figures again and took 28 min 57 s of wall time and 11,323 s of user and
52 s of system time (190 CPU minutes): `make test` 45 s, the comparator 8 s, the whole ADC 1662 s of
wall time and 11,232 s of CPU (faults 78 s of wall time), the generator 18 s.

A fourth clean-clone run, of commit cf54ccf (documents and one docstring changed since a81dfdc), printed
the same verdicts and the same worst figure and range of every row, and took 20 min 20 s of wall time
and 7,608 s of user and 56 s of system time (128 CPU minutes): `make test` 35 s, the comparator 7 s,
the whole ADC 1158 s of wall time and 7,547 s of CPU (faults 59 s of wall time), the generator 15 s.
The benches and their settings were those of a81dfdc, and the cause of the shorter time was not
analysed. It still misses the aim of 120 CPU minutes, and on two cores the same work would take at
least 64 minutes of the 120-minute landing.
