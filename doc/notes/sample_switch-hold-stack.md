# Floating node in the hold gate's pull-up

The first stress run of the sampling bench (`signoff sim signoff/midstep_sar.toml sampling --corner typ`)
gave 1.797 V drain to source on xsample.xhdp2, held for more than 1 ns, against the 1.6 V of the kit's
model cards, and 1.866 V at fast. The pull-up of the hold gate (hold = nor(top, phi)) was two series pmos
devices of 0.3u by 3u, which delay hold by a few ns. As sample rises both turn off together, and the node
between them floats. The channel charge of the long devices, pushed out as their gates rose, lifted that
node to 1.98 V at typ, 0.78 V above vdda and clamped only by its junction to the n-well, while hold sat
at 0 V.

The pull-up is now two short switching devices with one long device between them whose gate sits on vss,
so it is always on and sets the same delay. Its channel does not change, and its gate capacitance loads
the floating part of the stack. The same three runs then gave 1.200, 1.121 and 1.320 V drain to source at
typ, slow and fast, which is vdda, and the input-way lags did not move (62.9 to 67.2 ns at typ).

With the new stack, hold rises 2.33 ns after sample falls at typ, 3.41 ns at slow and 1.98 ns at fast,
while the boost buses are below 0.1 V by 0.81, 1.21 and 0.64 ns (hold_after_sample_ns and
boost_low_after_sample_ns of the rails bench, `signoff sim
signoff/crossings/crossings.toml rails --corner typ,slow,fast`), so hold still follows the buses by more
than 1.3 ns at every corner, and the ways open only after the logic and their slow drivers add their own
delay. A 12 um always-on device, tried for a longer delay, made the slow conversion stop with a timestep
too small at the second sampling edge (`signoff sim signoff/midstep_sar.toml conversion --corner slow`),
so the device stays at 6 um.
