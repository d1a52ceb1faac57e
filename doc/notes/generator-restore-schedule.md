# Generator restore schedule

restore used to follow ready for the first six bit cycles, twelve edges a conversion. In the generator
bench each full cycle of the generator cost about 0.45 pJ on the drawn layout: the switch gates, the
bootstraps and the control wiring from vddd, and the flying capacitors' plate parasitics from vref.
Fewer cycles that follow ready were tried first. Cycles 1, 2 and 6 left the taps 2.5 % off at the end
of a conversion at typ, and cycles 1, 2, 5 and 6 left 1.07 % at slow on the drawn layout
(`signoff run signoff/step_generator.toml`), against the 1 % of generator_settle.

The generator now changes phase only as quarter falls at the end of a bit cycle, which gives each phase
a whole bit cycle to settle. restore is high from hold through cycle 1, in cycles 3 and 4, and in cycle 6
(`hold & (~passed[8] | passed[7] & ~passed[5] | passed[4] & ~passed[3]) & ~one_step`). That is six
edges, and each term changes with one bit of the pointer's thermometer while hold is steady, so restore
has no runt. Schedules with four edges left 1.6 to 11.6 % at slow. In the generator bench on the drawn
layout at typ, with the interlock of that time, the six-edge schedule drew 21.75 pJ from vref and
1.56 pJ from vddd, against 22.28 and 1.97 pJ for cycles 1, 2, 5 and 6 that follow ready. Phase changes
half a cycle or a quarter later drew 0.06 to 0.08 pJ more from vref.
