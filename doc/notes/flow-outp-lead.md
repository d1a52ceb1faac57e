# Control logic flow: outp ahead of ready

The select flags and the code take outp on the rising edge of their gated ready, and ready follows
outp through the ready detector by only a few hundred picoseconds. The constraints take that lead
from a copy of the loop bench's deck that measures the outp and ready edges of the second decision:
ready rises 0.43 ns after outp at slow and 0.21 ns at fast, and outp falls 0.27 ns (slow) and 0.09
ns (fast) before ready. Setup is checked with 0.4 ns and hold with 0.1 ns. The select flags' setup
slack at slow is 0.27 ns in the routed block, the tightest check on the flip-flops' data, so a
slower ready detector would need its lead measured again.
