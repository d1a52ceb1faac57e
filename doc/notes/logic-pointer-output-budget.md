# Control logic flow: pointer paths to the outputs

With ready, quarter and outp gated by a group of three capacitors before each capacitor's own gate,
the repair after the clock-tree step found 47 outputs past the 2 ns output budget at slow, the worst
low_n_p[5] at 2.55 ns. Every such path started at a pointer flip-flop: its bit goes through the
group enable, the group gate, the capacitor's gate, the mode gate and the decode. The pointer moves
at a falling quarter while ready is low, where the stepped capacitor's ways already follow the
levels of ready and quarter, so no output moves with it. Paths from the ready and quarter ports
took at most 1.47 ns.

The constraints now hold the paths from the pointer flip-flops to the outputs to the time before
ready rises again (45.83 ns at fast), the same time that the clock-gating checks of those gates
have, and keep the 2 ns budget on every other path to an output. The worst output then takes
1.49 ns at slow.

The repair had failed in the same run with ODB-0372: its pin swap tried to move a pin of a net that
the flow keeps from the resizer. With no violation left the repair makes no move. A violation on
those nets would stop the flow with that error, not pass.
