# Offset bench time steps and search

With the default maximum step equal to the print step (10 ns), no trip point was found at vref/16 and vref/32 even for inputs of 5 mV. The comparator sat at a balanced point with both latch nodes near 0.3 V for the whole evaluation phase. Gear integration with steps several times the latch's regeneration time constant damps the unstable mode, so the simulator held a latch that would have resolved. The bench limits the step to 0.8 ns. The limit was first 1 ns, and seed 1 then stopped with a timestep too small at node vdda, which 0.8 ns avoided.

The cost is about 0.3 s of CPU a clock cycle, so the bench first ramped the differential input across a narrow window at each common mode, centred on the result of the level before. With the single-stage comparator the offset moved by more than the 6 mV half-width between adjacent levels, so at vref/16 and below 2 of 8 seeds at typ and 7 of 8 at fast gave no trip point, and a failed measure left those figures empty.

The bench now finds each trip point with a servo in one transient. A 2 ns strobe near the end of every evaluation phase moves the differential input one step towards the trip point, down when outp is high and up when outn is high. The step halves to 0.25 mV and stays there for one more cycle, so the input of the last cycle and the input it leaves behind lie on either side of the trip point. Their mean is the figure, within 0.13 mV. Each level starts from the result of the one before, and no measure can fail because the figures are read at fixed times. The servo first ran ten cycles a level from 64 mV (52 cycles a seed with two for decide_ns). It now starts from 16 mV at vref/2 and from 4 mV at the four lower levels, 33 cycles a seed with one for decide_ns, and a level whose travel reaches its range prints no figure; the note on the offset servo gives the ranges and the runs. The clock period is 100 ns with 30 ns of reset.

With 40 seeds at typ (run `signoff sim signoff/midstep_sar.toml offset --corner typ`), seeds 36 and 38
still stopped with a timestep too small at node vdda, at 139 ns and 239 ns, both 9 ns after a clock
edge, where each seed's offset left the latch almost balanced. A shorter maximum step (0.5 ns) moved
the failure of seed 38 to a later decision, and rshunt=1e12 still left 3 of 40 seeds failing. chgtol
at 1e-16, below its 1e-14 default, let all 40 seeds run, and their offsets lie within 0.31 mV of the
38 that had run before, which is the servo's resolution and a slightly different path through it.
