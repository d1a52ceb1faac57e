# No clock trees. ready and quarter each reach four gates through their own buffer, and every
# gated clock after them drives at most eight pins, so the cells that the logic puts on these
# nets drive them, where a tree would only add buffers that switch with every edge. The tree
# builder finds no net once the clocks are taken away here, and post_cts.tcl reads the
# constraints again.
delete_clock [all_clocks]
