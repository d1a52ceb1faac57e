# Operating point of the whole-ADC benches

`signoff run` notes for the conversion and staircase benches that their operating point converged
only by ngspice's transient fallback, so that a node may float or be unsettled. Both benches start from
power-up: vdda, vddd and vref ramp from 0 V over the first 0.2 us through `benches/adc_frame.spice`, and
the control logic acts through d_cosim. The generator and offset benches, which have no d_cosim
instance, draw no such note.

What was run: the conversion deck of the typical corner with its transient cut to 20 ns, in ngspice 45
with the kit's OSDI models. Its log shows the initial transient solution with every supply node below
1 nV, top plates below 1 fV and the bootstrap and flying capacitor tops below 1.3 mV, and no gmin or
source stepping message. Not yet found: which step of the start the note refers to. The codes, the
lowest top-plate voltage and the first-decision time are read after the first sampling edge, by which
time every node has been driven from the powered supplies for at least 0.8 us.
