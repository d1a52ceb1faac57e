# First-decision time read at power-up

The conversion bench first measured the time from run to the first decision on the first edge of run
in the record. That edge comes as reset is released, before the first sample, while hold is still high
from power-up and the comparator's bias and the tanks are starting. It gave 193 ns at typ, 871 ns at
slow and a negative time at fast, where ready was already high from that start-up cycle.

The measure now starts after the first sampling edge, so it reads the first real conversion from
power-up. The start-up cycle itself is harmless, because the next sampling edge clears the conversion
state.

## Slow corner against the plan's budget

From power-up, the first decision now comes 103.8 ns after run at typ, 85.0 ns at fast and 153.8 ns at
slow (runs `signoff sim signoff/midstep_sar.toml conversion --corner typ`, and the same at fast and
slow). The plan allows at most 150 ns at slow, so that budget is missed by 3.8 ns. The cause is the
delay line: the first evaluation starts one delay D after run, and D at slow is 139.7 ns (run
`signoff sim signoff/midstep_sar.toml loop --corner slow`, delay_ns), which leaves about 14 ns for the
comparator at 0.55 V common mode and 1.08 V. No fix is made yet. A shorter
D at slow would shorten the shortest quarter, which is 70.6 ns at slow against a budget of at least
70 ns in the same run, so the delay line would need a separate, shorter first delay. The miss costs no row: the end-of-conversion margin at slow
is 3.5 us against the 1 us row (run `signoff sim signoff/midstep_sar.toml staircase --corner slow`).
