# Comparator gain at low common mode

The offset still grows as the common mode falls below about vref/8. A 10 mV shift on the gate of one latch pmos device, with typical models and no mismatch, moved the input offset by less than the bench's 1.5 mV quantization at vref/2 and by 12 mV at vref/32, so the latch decides almost alone at the lowest common mode. With the input gates near 0 V the tail settles near the pair's threshold, and the pair enters triode before its drains reach the latch pmos threshold. The two triode devices then tie the drain nodes together through the tail and erase most of the integrated difference.

The current-source tail keeps the tail current fixed but cannot hold the pair in saturation there. A smaller pair at the same area (2u by 1.2u) made it worse, because its lower transconductance per current cut the gain at every common mode. Larger latch devices (4u by 0.5u pmos, 2u by 1u nmos) reduced their own mismatch but slowed the decision at vref/2 and 1 mV to about 30 ns at typ. The current netlist uses 2u by 0.5u latch pmos devices as a compromise.

Not yet fixed. The remaining choices are the input pair's well on vdda, which raises its threshold so the tail sits higher at low common mode but costs headroom at 0.55 V on the slow corner, or a latch stage that fires from a lower drain voltage.
