# Control logic: energy of the variants after the review

Each variant below was run through `benches/flow.py` and then `benches/logic_power.py four one --codes
64 192 320 448 576 704 832 960 --ready-high 97.03 --ready-low 106.10 --quarter 47.55 --load-ff 5` on its
routed netlist and parasitics. Each total adds the sequencers, the register and the leakage.

| Variant | four-step total | one-step total |
|---|---|---|
| reviewed design (restore following ready) | 11.75 pJ | 10.46 pJ |
| restore from the pointer, each capacitor's gates in a module of their own | 12.21 pJ | 10.95 pJ |
| outp buffered before placement and kept from the resizer | 12.03 pJ | 10.77 pJ |
| one_step in each stepped decode, no mode gates (dropped) | 12.00 pJ | 11.34 pJ |
| code[9:1] as latches | 11.69 pJ | 11.03 pJ |
| ready and outp through NAND group gates and NOR capacitor gates (dropped) | 12.57 pJ | |
| synthesis mapped for area, ABC_AREA = 1 (dropped) | 14.98 pJ | |
| each side's ready and quarter gated by its select flag (dropped) | 11.88 pJ | |
| the clear through five gates of two capacitors each (dropped) | 11.72 pJ | |
| mode gates back, with the latches | 11.89 pJ | 10.61 pJ |
| each capacitor's gates back inside its pointer bit (built) | 11.53 pJ | 10.29 pJ |

Moving the capacitors' gates into a module of their own left the resizer to buffer outp's group gates
(0.22 pJ of placement buffers), so outp now gets its own buffer before placement and its nets are kept,
as ready's and quarter's are. The module itself cost 0.36 pJ, in part because synthesis could no longer form the
inverted step clock of a pointer bit in one gate, so the gates are back inside the pointer bit. The code
latches cut the flip-flops from 4.57 to 3.94 pJ for 0.43 pJ of latches. Folding one_step into the
decode saved nothing in four-step mode and put the capacitors' clocks on the decode in one-step mode,
which raised the one-step baseline, so the mode gates stayed.

The inverting gates failed because synthesis drove the decision clocks with sg13g2_nor2b_2 and outp's
groups with sg13g2_nand2_2, whose larger pins took more than the internal energy saved. Mapping for
area gave 110 inverters and many drive-2 cells. Gating each side by its select flag took the edges off
the other side's decode, but the side gates and a shared resting term cost more than they saved. Five
clear gates did the work of the placement buffers that they replaced. Moves of about 0.2 pJ between
these runs come from placement alone, as each netlist places differently.
