# Control logic: d_cosim port width

The first wrapper of sar_control passed all 81 logic outputs as one output vector. vlnggen could not
compile it, because the verilated port becomes a wide word (VL_OUTW) that the ngspice shim does not
handle. The shim also builds each bit mask as `1 << index` on an int, so a port of 33 to 64 bits would
compile and then report the upper bits wrongly. The wrapper sar_control_cosim therefore drives one bus
of 81 bits through three output ports of 27 bits each (part_a, part_b, part_c). Ports of one width
class keep their declaration order when verilated, and the toy decks in tests/cases confirm the order:
input 0 is bit 6 of the input vector, and output 0 is bit 26 of part_a, running down to bit 0 of
part_c at output 80.
