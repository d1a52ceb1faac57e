# Control logic ahead of the analog time at its input edges

The conversion log printed "XSPICE time is behind vtime" from the d_cosim instance once at power-up
and once at every sampling edge (about 0.26 ns at 2.507 us, 10.507 us and 18.507 us at typ). d_cosim
runs the Verilated logic forward when an analog step is pending, and it cannot step back. When ngspice
rejects that step and accepts a shorter one, the logic is left ahead of the accepted time.

What was run: the typical conversion deck to 2.56 us, and the slow one to 2.6 us, each with
`eprvcd` of the logic's inputs and outputs (sample, hold, ready, quarter, outp, run, restore, eoc
and the ways of b256) and a `wrdata` of the analog hold. In every case the input edge is hold rising
(at power-up hold rises with the supply). The adc_bridge sees hold above vdd/2 at an accepted time
point (2.5064814 us at typ, 0.6304 V there) and schedules the logic's hold edge 0.3 ns later at
2.5067814 us. The step from the accepted point to that event time was pending when the logic took the
hold edge and scheduled run and the way enables 0.1 ns later. ngspice then rejected that step and
accepted 2.5065168 us instead, which left the logic 0.26 ns ahead.

This is harmless. The hold edge that the logic took is the one that the accepted solution holds, at
the time that the bridge gives it, and the logic's outputs were scheduled from the logic's own time, so
they come out exactly as without the rejected step. No other logic input moves within microseconds of
a sampling edge (ready, quarter and outp first move D after run). At power-up the logic's state is
cleared again by the first sampling phase.

A first count took every report as explained that fell before the first sampling phase or within 20 ns
after a falling sampling edge. At the crossing ss, 85 C, 1.08 V (`signoff sim
signoff/crossings/crossings.toml staircase --corner ss_hot_low`) it left two reports, at 35.9255 us and
59.9204 us, each 1.42 us after a sampling edge and 0.06 ns ahead, so the row missed there.

What was run: the same staircase deck at ss_hot_low, with `wrdata` of hold, ready, quarter and outp
added and `eprvcd` of the logic's inputs and outputs. Both reports are quarter rising in the fourth bit
cycle: the first accepted point above vdd/2 is 35.9252534 us (0.5416 V) and 59.9201890 us (0.5420 V),
the logic's quarter edge in the VCD comes 0.3 ns later, and the logic's time in each report is that
event's time. The other nine reports of the run, at power-up and after every sampling edge, are hold
rising in the same way. Every one of the eleven logic times lies within 0.4 fs of an input event that
the bridge took from an accepted time point.

So the count is now exact: the conversion, staircase and mid-scale benches write the logic's inputs
(rst_n, one_step, sample, hold, ready, quarter and outp) at every accepted time point,
`midstep.measure.bridge_events` gives each edge as the bridge hands it to the logic (the first accepted
point past vdd/2 plus the bridge's rise or fall delay, read from the deck), and a report counts unless
its logic time is within 1 ps of such an event after its analog time. The count is the project's rows
cosim_conversion and cosim_staircase, at most zero, so a report at any other time fails, wherever in
the conversion it falls.
