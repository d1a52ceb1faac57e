# Control logic: reset in RTL simulation

The conversion state of sar_control is cleared by rst_n and hold through one derived reset, and eoc
by rst_n and sample. In the first Icarus testbench of the power bench every input had a declaration
initialiser, so the derived resets were low from the start without an edge, and the registers of the
RTL stayed unknown. A testbench must assign the inputs at time zero (an edge from unknown to low) or
pulse rst_n while hold is high. The gate-level flip-flops reset on the level and were not affected.
