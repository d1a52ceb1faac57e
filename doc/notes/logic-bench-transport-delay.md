# Control logic bench: delay line in Verilator

A delay line written as an intra-assignment delay (`clk <= #(delay) line_in`) does not keep every
edge in Verilator 5.046 with --timing. In a toy run, three input edges 1 ns apart through a 2.5 ns
delay gave one output edge, where a transport delay gives three. The loop of sar_control keeps only
one edge in flight on each tap, so the loop model would have worked, but a pulse of ready shorter
than D would have been lost without a report.

In the loop model of the logic bench, each input edge of the delay line therefore starts its own
process (fork and join_none) that waits D/2 before it sets quarter and D before it sets clk, which
the same toy showed to pass every edge. Every delay of the model is non-zero, which the testbench
checks before it runs, so it is built with --no-sched-zero-delay.
