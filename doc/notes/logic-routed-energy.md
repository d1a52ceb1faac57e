# Control logic: energy of the routed netlist

The energy bench now takes the logic's part from the routed netlist with its extracted parasitics.
The SAR register then draws 23.43 pJ a conversion in four-step mode and 23.29 pJ in one-step mode
(typical Liberty, 5 fF on every output), against 11.58 pJ for the synthesised netlist with the same
settings of logic_power. The synthesised netlist left every net that a port drives without a driver,
so ready, quarter and outp cost nothing there. In the routed block those nets are driven by the
flow's cells. The clock trees on ready and quarter take 7.1 pJ with their dummy loads, the root
buffers of the nine gated decision clocks 1.3 pJ, the placement buffers on outp, hold, the clear and
the pointer bits 2.3 pJ, and the input buffers 0.6 pJ. The register's own cells with their wiring
account for 11.8 pJ.

With every port buffered, the sequencers drew 3.41 pJ in four-step mode and 1.33 pJ in one-step
mode, against 1.90 and 0.60 pJ synthesised, which cut the saving from 24.39 % to 21.05 % at typ. The
output buffers switch with every way enable and took 1.1 pJ of the four-step figure. Each output
drives one input inverter and its wire (5 fF), so only the inputs are buffered now. The sequencers
then draw 2.66 and 0.88 pJ, the saving is 22.42 % (21.91 against 28.24 pJ), and the total power is
6.84 uW against 7.24 uW before the register's clock cut.
