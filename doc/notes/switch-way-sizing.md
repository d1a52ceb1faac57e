# Bottom-switch way widths

The v3q, vhalf and v1q ways of bottom_switch5 move a capacitor only to the next tap, and what is left at
the end of a quarter moves into the next step, so they were narrowed for gate energy. The vref and low
ways set the accuracy and kept their width. The first try, with the vhalf nmos at 12 um and its pmos at
3 um at b256, left 20 % of the vhalf step at ss, 1.08 V and -20 C after a 70 ns quarter (the steps bench
of the crossings, run on the schematic switch), and the vhalf nmos was kept at 24 um. With the v3q pmos
at 6 um, the vhalf pmos at 4 um and the v1q nmos at 2 um the steps end within 2.3 % of their tap in the
same run (1.8 % for v3q, 0.06 % for vhalf and 2.3 % for v1q).
