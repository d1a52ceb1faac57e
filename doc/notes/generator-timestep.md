# Generator bench time step

The first run of the generator testbench called `tran 0.1n` with no maximum step. ngspice then limits the step to the smaller of the print step and a fiftieth of the span, so every conversion was simulated at 0.1 ns and one 8 us conversion took 190 s of CPU time.

The transient now sets its maximum step to 5 ns. The breakpoints of the pulse and PWL sources still place a time point on every edge, and truncation control refines the steps inside each transient. One conversion then takes about 12 s, and the energy drawn from vref moved by less than 0.6% against the 0.1 ns run.
