# Comparator gain at low common mode

With the latch inside the input pair's drains (a single-stage StrongARM), the offset grew as the common mode fell below about vref/8. A 10 mV shift on the gate of one latch pmos device, with typical models and no mismatch, moved the input offset by less than the bench's 1.5 mV quantization at vref/2 and by 12 mV at vref/32, so the latch decided almost alone at the lowest common mode. With the input gates near 0 V the tail settled near the pair's threshold, and the pair entered triode before its drains reached the latch pmos threshold. The two triode devices then tied the drain nodes together through the tail and erased most of the integrated difference.

The current-source tail kept the tail current fixed but could not hold the pair in saturation there. A smaller pair at the same area (2u by 1.2u) made it worse, because its lower transconductance per current cut the gain at every common mode. Larger latch devices (4u by 0.5u pmos, 2u by 1u nmos) reduced their own mismatch but slowed the decision at vref/2 and 1 mV to about 30 ns at typ.

Fix: the latch is now a separate stage on vdda (see the note on the latch pmos well). The pair's drains start at vss and drive only the gates of the latch's two nmos inputs, so they have to rise just to an nmos threshold, which stays below the point where the pair leaves saturation even with its gates near 0 V. With the servo bench and 8 seeds, the sigma of the offset at each of the five common modes lies between 2.3 and 2.5 mV at typ, 2.3 mV at slow and 1.8 to 2.1 mV at fast (4 seeds), and each seed's five offsets agree within a few tenths of a mV (runs `signoff sim signoff/midstep_sar.toml offset --corner typ --samples 8`, the same at slow, and `--samples 4` at fast).
