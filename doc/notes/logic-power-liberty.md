# Control logic: flip-flop clock energy in OpenSTA

The clock pin of sg13g2_dfrbpq_1 carries one internal_power group for each state of D, RESET_B and
Q, and one more group without a condition. OpenSTA 3.1.0 adds the unconditional group to the group
of the current state, so a flip-flop clocked with D and Q low costs 54 fJ a clock cycle in
report_power instead of the 21 fJ of its state group, and 64 fJ instead of 32 fJ with D and Q high
(a single flip-flop run through the same Icarus and read_vcd steps). The register figure of
logic_power includes this, so it is about 12 pJ above the Liberty's own figure for the 39 flip-flops
of sar_control. The sequencers hold no flip-flops and are not affected. The figure is printed as
report_power gives it and is not corrected.
