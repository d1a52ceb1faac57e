# Generator layout finger widths

The layout script takes each device's width and finger count from its table and draws fingers of
width divided by count. Tcl divides two integers as integers, so the first redraw asked the kit's
generator for 1 um fingers for the 3 um, two-finger switches, which showed as cells named w_1 with
nf_2 in the Magic log. The division is now in floating point.
