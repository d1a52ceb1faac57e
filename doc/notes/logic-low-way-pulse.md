# Control logic: low way pulse at a capacitor's own decision

The first routed netlist with the decision clocks as plain gates of ready gave four extra pulses on
low_n_p[6] in four-step mode at both slow and fast (flow bench, gate-level run with annotated
delays), one in each conversion that selects side p at the third decision. The select flag of
capacitor 6 rose 0.02 ns before the mode-gated ready that its decode takes, because that gate drove
eight pins with a 0.36 ns edge. For those 0.02 ns the flag was set while the gated ready and quarter
were still low, which is the level term of the low way, and low_n_p[6] fell for 0.2 ns.

The level term of the low way now takes the capacitor's decision clock itself, the net that clocks
the select flag, ahead of the mode gate. The flag rises a clock-to-output delay after that net, so
the term is already off when it does. In one-step mode the term does not matter, because the mode
term holds the low way on. The flow bench then counted no extra or missing pulse.
