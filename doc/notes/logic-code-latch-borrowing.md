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

## The latches taken out again

A second reading of the design ran the cone of the tenth decision's clock on transistors in ngspice
(the routed cells with their extracted capacitance) and swept the width and height of a ready runt at
the tenth decision. Between 0.209 and 0.259 ns at typical, 0.332 and 0.417 ns at slow and 0.146 and
0.174 ns at fast, the runt clocked finished and code[0] but held the latches open too briefly through
their extra enable gate, so run fell with code[9:1] still on the previous conversion's result (1023
read as 31). With flip-flops on the gate that also clocks finished there was no such band. A stray
ready across the falling hold also let the cleared select flags into the open latches. code[9:1] are
flip-flops again, code[9:5] on the gate of finished and code[4:1] on the second gate, the multicycle
exception is gone, and the routed logic draws 11.69 pJ a conversion in four-step mode against 11.53 pJ
with the latches (`benches/logic_power.py` on the netlist of `signoff sim signoff/midstep_sar.toml
flow`).
