# Control logic flow: code latches and the same-edge path

With code[9:1] made latches of the select flags, open while the tenth decision's clock is high, the flow
bench printed a worst setup slack of exactly 0 ns at slow. OpenSTA timed each select flag, launched at a
rising ready, into its code latch opened by the same rising ready, and let the latch borrow 0.28 ns, so
the path had 0 slack. The repair then saw slack below its 0.05 ns margin and put a placement buffer on
each of the nine select_n nets.

That path does not occur: a select flag moves only at its own decision, and the last one, capacitor 0,
is decided a bit cycle before the tenth decision opens the latches. The constraints now give the paths
from the flip-flops into the latches two bit cycles for setup and one for hold. The flow bench then
printed 0.0655 ns (outp to the data of code[0]), and the nine buffers were gone.
