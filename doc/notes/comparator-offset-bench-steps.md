# Offset bench time steps

With the default maximum step equal to the print step (10 ns), no trip point was found at vref/16 and vref/32 even for inputs of 5 mV. The comparator sat at a balanced point with both latch nodes near 0.3 V for the whole evaluation phase. Gear integration with steps several times the latch's regeneration time constant damps the unstable mode, so the simulator held a latch that would have resolved. The bench limits the step to 0.8 ns. The limit was first 1 ns, and seed 1 then stopped with a timestep too small at node vdda, which 0.8 ns avoided.

The cost is close to 0.26 s of CPU a clock cycle, most of it in the clock edges and the decision. The bench therefore ramps 8 cycles each way at vref/2 and 4 cycles each way at the other common modes, each window centred on the previous result, and a run takes about 15 s of CPU at typ.
