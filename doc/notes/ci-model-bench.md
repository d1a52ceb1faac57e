# Run time of the model bench

The model bench runs its block decks and four-step conversions of the whole ADC on transistors at
each corner, and gives the rows resolve and agree. Before this change it ran every deck one after
another, and the planted fault low_way_narrow, caught by resolve, ran the whole bench again at every
corner: 714 s of CPU at typ (`/usr/bin/time -v signoff sim signoff/midstep_sar.toml model --corner
typ`), 443 s of it in two transistor conversions that the fault's row does not read.

## The fault on a bench of its own

The fault narrows the low way of bottom_switch5, which the model sees through the way resistances of
its switch deck and turns into an unsettled residue of the bottom plates at each later decision.
`benches/model.py --settling`, the bench settling, runs only the switch, integration and loop decks
and prints the same way time constants and residue as the model bench. Its row settle holds the
worst residue to 100 uV, against the error budget's 0.1 mV for kT/C and settling together. At typ
(`signoff sim signoff/midstep_sar.toml settling --corner typ`) the bench took 19 s of CPU and printed
0.198 uV, as the model bench does; on a copy of the project with the fault's patch applied it printed
58,250 uV and the row failed. The fault still moves the model's SNDR, which the row resolve checks in
the model bench.

## Runs side by side

The bench starts the transistor conversions first and runs its block decks two at a time beside them,
so its wall time is about that of the conversions. It now compares three conversions after the
settling one, where it compared one, and took 715, 716 and 807 s of CPU at typ, slow and fast, with
9.5, 9.2 and 10.7 minutes of wall time; the conversions took 545 s of it at typ. numpy's BLAS is held
to one thread: with more, the model's charge network drew 1.5 s of CPU for 1.1 s of wall time where one
thread drew 1.0 s.

## The sampling deck's step

The model reads only the input way's lag at five levels from the sampling deck, which steps at 1 ns
for the stress figures of its own bench. Run by hand at typ with a 5 ns step, the lag at 0.1 V was
62.940 ns against 62.937 ns at 1 ns, and those at 0.3, 0.5, 0.7 and 0.9 V (64.115, 65.053, 66.090 and
67.247 ns) were equal to five digits. The run took 12 s of CPU in place of 59 s.

## The tanks at power-up

The compared conversions follow a settling conversion at code 512, which fills the generator's tanks
from power-up. Presetting the tanks and flying capacitors with .ic in its place does not hold. With
vddd still at 0 V the drains of the pmos tap switches are forward-biased into their n-wells, and v3q
fell from 0.75 to 0.37 V within 50 ns. At the first sampling edge the taps stood at 0.778, 0.522 and
0.301 V, and the first conversion (code 160) drew 13.82 pJ from vref, against 14.72 pJ after a
settling conversion. That run was a by-hand copy of the bench's conversion deck at typ and is not kept.

## Block decks

The device, noise, integration, switch and idle decks were strings in the bench and are now plain
decks in `benches/` (`model_*.sp`), which the bench completes with the corner's header, netlist and
parameters. `benches/gen_model_decks.py` writes the switch and idle decks, whose lists follow the
weights and the stepped capacitors of the model. Run by hand at typ, the noise spectra, the 33 way
resistances and the idle and tap currents of the plain decks equal those of the strings.
