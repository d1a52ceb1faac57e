# Comparator noise in the model

The first noise estimate of the model held both drains of the comparator's input pair at vdd/3, the level at which the integration ends in the transient, and read the input-referred density there. At the fast corner this gave 219 nV/sqrt(Hz) at 1 MHz and 1.47 mV rms at vref/32 common mode, against 40 nV/sqrt(Hz) at vref/2, and the model's SNDR fell to 53.2 dB (run `signoff sim signoff/midstep_sar.toml model --corner fast`). With the gates near 31 mV and the pmos threshold near 0.33 V at ff and 85 C, a drain at 0.44 V puts the pair in triode, so its transconductance collapses at that one point. The drains only reach it at the end of the ramp, where the latch has already started.

The noise run now holds the drains at four levels, the middle of each quarter of the ramp from vss to vdd/3, and reads the differential drain current through noiseless current-controlled sources. The integrated charge then has the noise of the summed current densities against the summed transconductances, which gives 54 nV/sqrt(Hz) and 350 uV rms at vref/32 at fast (the last point alone still reads 110 nV/sqrt(Hz)), and 59.7 dB of SNDR from the same block runs.
