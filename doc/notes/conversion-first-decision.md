# First-decision time read at power-up

The conversion bench first measured the time from run to the first decision on the first edge of run
in the record. That edge comes as reset is released, before the first sample, while hold is still high
from power-up and the comparator's bias and the tanks are starting. It gave 193 ns at typ, 871 ns at
slow and a negative time at fast, where ready was already high from that start-up cycle.

The measure now starts after the first sampling edge, so it reads the first real conversion from
power-up. The start-up cycle itself is harmless, because the next sampling edge clears the conversion
state.
