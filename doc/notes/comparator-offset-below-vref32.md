# Comparator offset below vref/32

Monotonic switching discharges one capacitor of the higher side at each decision, so both top plates' common mode falls by about vref/2 during a conversion, from near vref - vcm to near vref/2 - vcm. With the inputs' common mode vcm at vref/2 it lies near vref/2^k before decision k: vref/32 at the fifth decision and about 1 mV at the tenth. With vcm 50 mV above vref/2 every decision lies 50 mV lower, so from the fifth decision on the comparator's gates are below vss, and the tenth is near -50 mV. These levels follow from the charge balance of the arrays, and the top-plate parasitic (431 fF against about 52 pF a side at typ) moves them by less than 1 %.

As the input pair's gates approach vss its gain falls and the latch's own offset counts for more (see the note "Comparator gain at low common mode"), so each draw's offset moves between the first and the last decisions. The offset bench measures five common modes from vref/2 to vref/32, the model's offset_at holds each curve at its vref/32 value below that, and every bench of the project drives the inputs at vref/2. No row therefore saw the offset of the last five decisions, and none saw the 50 mV of common-mode error that the datasheet's pin table allowed.

Runs outside the sign-off, whose decks are not in the project, showed what that hides. They were the offset deck with its levels taken from 0.55 V down to 48 mV below vss on 20 draws of the extracted comparator, a conversion model fed with the offset curves that it gave, and the whole ADC on transistors at fast with the inputs' common mode at vref/2 + 50 mV. Their figures are not given here, because the decks that printed them are not kept with the project.

- At fast, and at ff, 1.08 V and 85 C, the offset's sigma and single draws' offsets grew below vref/32 and grew further below vss.
- With the inputs at vref/2 and the offset counted at each decision's common mode, the lowest SNDR of the 20 draws at fast stayed above 56 dB and fell below 58 dB, so resolve holds and resolve_stretch fails there.
- With the inputs at vref/2 + 50 mV the same model fell below 56 dB at typ, slow and fast, so resolve fails at that common mode.
- On transistors at fast and vref/2 + 50 mV, the step of five codes across mid-scale read more than five codes wide in each of eight mismatch seeds and with no mismatch.

Fix: the datasheet now gives the inputs' common mode as exactly vref/2, at which every figure was simulated, and says that 50 mV above it fails resolve. The rows match, resolve and resolve_stretch say where their common modes stop, resolve_stretch is written as failing at fast, and it stands on the pending list with that reason. No circuit, bench or model was changed. The offset bench's levels and the model's curves still stop at vref/32, and a comparator whose offset holds near vss, or a common-mode range wider than a point, is not built.
