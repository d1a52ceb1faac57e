# Delay line quarter tap balance

In the first cut the quarter phase after ready rose was 34 ns and the one after ready fell was 47 ns at typ, and clk rose 11 ns sooner after ready than it fell. The tap inverters had equal pmos and nmos widths at 1 um length, so their threshold sat low and a rising ramp crossed it early. The starved nor also charges through two series pmos devices, which slowed its rising edge. The pmos of each long tap inverter is now three times wider, the first stage's pmos starving device is shorter (6.5 um against 8 um), and stages 1 and 2 carry larger capacitors than stages 3 and 4 so that the tap sits near half of D. At typ the shortest of the four phases is now 48 ns and both clk edges follow ready by about 93 ns.
