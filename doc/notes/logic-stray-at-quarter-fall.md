# Control logic: stray ready as quarter falls

A pointer bit takes (select_p | select_n) & ~decide_clock at its falling quarter, so a falling quarter
while ready is high leaves the pointer in place. That is what keeps a runt on ready and a dip on quarter
from moving it. A stray ready on a capacitor already decided, rising 1 ns before its falling quarter,
holds the pointer at that quarter, and if the stray lasts until its own quarter copy falls with the next
decision's ready high (about 12 ns at the typical loop timing, 9 ns at fast), it holds it a second time.
The next decision then retakes the same capacitor and every later one lands one capacitor high.

With the open-loop ready, quarter and outp of the review's stray bench (ten ready pulses, the stray
before decision 5, codes 960, 716, 307 and 64, both modes, widths 10 and 14 ns at typical and 7 and
11 ns at fast, and 30 ns at both), the design gave code 0 with eoc low in all 32 long-stray runs, and
the same codes as the earlier design in the short ones. The earlier design, whose pointer moved at every
falling quarter behind enable latches, gave the right code in 24 of the long runs and 371 for 307 in 8,
from the flag that the stray clocks again with outp low.

In the logic bench's closed loop a stray that also enters the delay line reaches clk and puts a second
pulse into the loop. With a 30 ns stray at the bench's typical timing the design then ran 89 decisions
in the window without eoc, while the earlier design ended with eoc and gave 960, 716, 320 for 307, and
64. That case is not in the bench, because its outcome follows the loop's two pulses rather
than the logic.

No fix was made. Moving the pointer at the later of the falling quarter and the falling ready needs a
flip-flop for each capacitor that records ready falling while quarter is high, about 1.2 pJ a conversion
at the 130 fJ that each select flag draws in the routed netlist. The logic bench applies the stray at the
logic's ports with its quarter copy D/2 later before the fifth decision of four codes, and expects one
more decision, with run falling at the eleventh rising ready and eoc rising as it falls.
