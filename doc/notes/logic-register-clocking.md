# Control logic: register clock energy

The SAR register drew 27.6 pJ a conversion (logic_power on the synthesised netlist, typical Liberty),
against 7 pJ in the plan and half of the macro's 57.9 pJ. The figures below are from
`benches/logic_power.py --load-ff 5` with its default bit cycle (ready 100 ns high and low, quarter 50 ns
later) over the energy bench's eight codes. Every one of its 39 flip-flops was clocked by
every rising edge of ready, or by every falling edge of quarter, about 400 clock events a conversion,
although each flip-flop changes at most once. The select flags of each capacitor are now clocked by
ready gated with that capacitor's pointer bit, each pointer bit by quarter gated the same way, and the
code, finished and eoc by ready gated with the last pointer bit. The register then drew 8.7 pJ.

Most of the rest was the data input of the select flags, which followed outp at every decision while
their clocks were low. Each such move costs about 12 fJ in the Liberty. The data inputs are now held at
zero except at their own capacitor, which brought the register to 6.2 pJ.

The gated clocks were first plain AND gates, whose enables change only while ready is low in normal
operation. A runt on ready reaches quarter as a falling edge while ready is high and moved the pointer
then, so the next capacitor's clock rose at once and took the previous decision. The enables of the
ready-gated clocks are now latched while ready is low. The ten latches toggle with ready and bring the
register to 11.6 pJ in the same run, still less than half of the first figure.
