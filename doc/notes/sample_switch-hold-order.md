# Hold rose while the boost buses were still falling

In the first cut, hold was a plain NOR of the top-switch drive and the bootstrap phase. On a scratch run
at typ (input 0.9 V on one side and 0.1 V on the other, 80 fF on each boost bus) hold crossed mid-rail
only 0.26 ns after boost crossed 0.6 V on its way down. At the low input the input ways were then still
on, so the way drivers could have opened a reference way onto a tracking bottom plate.

The cause was the NOR's pull-up, which was as fast as the pull-down device of the bus. Its two series
PMOS were lengthened to 3 um, which delays hold by about 3 ns. The same scratch run then gave the top
switches open at 0.57 ns, boost below 0.1 V at 1.40 ns and hold up at 4.24 ns after sample fell. As
sample rises, hold falls at 0.42 ns and boost rises at 1.3 ns, so the ways are off before the input ways
conduct.
