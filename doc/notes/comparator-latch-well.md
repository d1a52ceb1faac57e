# Comparator latch pmos well

With the cross-coupled pmos devices in an n-well on vdda, the offset moved by several mV between vref/2 and vref/32 common mode, and some seeds gave no trip point inside the ramp window at vref/16 and below. The reverse body bias of about 0.7 V raised their threshold, so the drain nodes of the input pair had to rise close to the tail before the latch fired, and the input pair was already in triode by then. The latch pmos devices now share the input pair's well on the tail node. In the offset bench seeds 1 and 6 then stayed within the ramp quantization from vref/2 down to vref/32, where they had drifted by 4 mV before.
