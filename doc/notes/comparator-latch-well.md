# Comparator latch pmos well

With the cross-coupled pmos devices in an n-well on vdda, the offset moved by several mV between vref/2 and vref/32 common mode, and some seeds gave no trip point inside the ramp window at vref/16 and below. The reverse body bias of about 0.7 V raised their threshold, so the drain nodes of the input pair had to rise close to the tail before the latch fired, and the input pair was already in triode by then. The latch pmos devices were then moved into the input pair's well on the tail node, which helped but did not remove the growth (see the note on gain at low common mode).

The latch is now a separate stage with its sources on vdda, so its pmos devices sit in an n-well on vdda with no body bias, and the input pair's drains carry only the gates of the latch's nmos inputs.
