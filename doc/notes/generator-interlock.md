# Generator phase interlock

Each phase of the step generator used to wait only for the other phase's nmos line. The bootstrapped
gate lines are pulled down by thick-oxide devices and fall last, so the phases overlapped. The
generator bench's non-overlap figure (`benches/post_stress.py`, a line counting as on from 0.25 V
beyond vss or below vref) gave -0.34 ns at typ on the earlier layout (`signoff sim
signoff/midstep_sar.toml generator --corner typ`): gate_b fell below 0.25 V 1.5 to 1.8 ns after the
restore edge and pline_a came on at 1.4 to 1.5 ns.

Each request now also has a thick-oxide pull-down on the other phase's gate line, and nline falls only
after pline has passed its inverter, so a phase asks to come on only once every line of the other
phase is down. A delay follows the request. Its first versions failed:

| Delay tried | Result, thin-oxide ff at 1.32 V and -20 C with thick-oxide ss |
|---|---|
| slow pull-up on the request node, which drove the line driver | 1.9 ns, but 0.18 pJ more from vddd in through current of the line driver |
| always-on long pmos as a current limit in the pull-up | 0.3 ns, the limit's own channel charge lifted the node at once |
| same limit at the output, 10 um long | 4.5 ns, but the falling gate line kicked the weak node to -0.42 V and 1.68 V fell across the next inverter |
| thick-oxide pull-down of 2 um, with the drawn wiring | 8 to 14 ns, with slow ramps that cost 0.17 pJ of through current |

A thick-oxide pull-down of 0.3/0.45 um followed by a sharp inverter then gave 2.3 to 5.0 ns, but the
two stages' nodes and wiring drew 0.16 pJ a conversion from vddd in the generator bench. They are gone.
Each nor drives its line driver directly, and its pull-ups are 0.15/0.6 um, so the slow charge of the
phase node and its wiring sets the margin while the sense still holds the phase off. On the drawn
generator the smallest non-overlap is 2.98, 3.98 and 2.67 ns at typ, slow and fast (`signoff sim
signoff/midstep_sar.toml generator --corner typ,slow,fast`), 2.05 ns at ff, 1.32 V and -20 C, and 1.90 ns
there with the thick-oxide devices at ss (`signoff sim signoff/crossings/crossings.toml generator_opposed
--corner ff_cold_high`). Pull-ups of 0.45 um gave 1.43 ns at that crossing.
