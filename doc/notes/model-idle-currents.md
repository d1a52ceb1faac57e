# Idle currents in the model's energy

The model adds the static currents of the arrays, the bottom switches and the generator over the 8 us period. The first idle run started the generator with uic, its tanks and flying capacitors set by .ic, and left it in phase b at once. At fast it read 221 nA from vref and 132 nA from vddd, against 15 nA and 112 nA between conversions in the whole ADC on transistors, and the model's energy came out 12.7 % above the transistors (run `signoff sim signoff/midstep_sar.toml model --corner fast`). Run for 4 us, the same deck still read 156 nA from vref, so the excess was no start-up transient but a generator whose gates had never been driven to their working levels.

The idle run now cycles restore six times at 200 ns before it reads the supplies, which gives 15.6 nA and 115 nA at fast. The arrays draw 145 nA from vhalf at fast through their off ways, which the transistors' taps show as a sag to 0.490 V, and the generator refills that charge from vref in the next conversion. A second run with ideal taps reads each tap's current, and the model charges vref with V Q for the charge Q that a tap at level V loses, as the generator's fixed ratios do. From the same block runs the model then lay 6.1 % above the transistors at fast.
