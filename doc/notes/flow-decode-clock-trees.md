# Control logic flow: clock trees on the sequencer decode

With the gated register clocks, the stock clock tree step built a tree on every net that ready or
quarter reaches, including the gated ready and quarter of each stepped sequencer. Those nets feed
only the decode on its way to the way enables, and each tree added two buffer levels. The path
from a pointer flip-flop through the next capacitor's gate to low_n_n[5] then took 2.058 ns at
slow against the 2 ns budget of the outputs, and the repair after the tree could not fix it, as
it does not resize clock buffers.

The tree builder is now given its roots by name (benches/flow/pre_cts.tcl): every clock net with
more than one load that reaches a flip-flop or a latch. The decode keeps its unbuffered nets, each
of at most eight loads, and the worst output path is 1.91 ns at slow. The routed block dropped from
448 to 416 cells.

The stock script clones the clock inverters just before the tree, and each pass gives the clones'
nets new names, so a list taken before the cloning named nets that no longer existed (CTS-0056).
The hook clones them first and leaves out the nets of one load, which are the clones' own.
