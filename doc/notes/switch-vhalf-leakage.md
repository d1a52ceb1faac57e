# Leakage of the vhalf ways

The vhalf way of bottom_switch5 is sized at the slow corner, where its nmos has about 55 kohm um at 0.5 V. In the fast corner at 85 C the same device leaks about 3 nA per um of width with its gate and bottom plate at 0 V, and the first version (32 um nmos at b256, 81 um over the five stepped capacitors) drew about 200 nA from vhalf while the capacitors sat at vss after the conversion. With the taps read just before the next sample, vhalf ended 3.3% low and v1q, which follows vhalf through its flying capacitor, 3.9% low.

The nmos of the way was reduced to 24 um at b256, which still settles the b256 step from v3q to vhalf to 2% in 40 ns at ss, and the pmos to 8 um, because it only helps the start of the step. The generator testbench reads the levels at the end of the conversion, as ready falls after the tenth decision, because that is where the conversion stops using the taps. The droop over the idle time is printed separately (idle_error_pct, 2.8% at fast). It costs energy at the next conversion but no accuracy, because the last step of every capacitor ends on vss.
