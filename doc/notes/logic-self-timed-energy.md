# Control logic: energy of the self-timed nets

The routed control logic drew 26.66 pJ a conversion in four-step mode and 24.73 pJ in one-step
mode (typical Liberty, 5 fF on every output, the energy bench's eight codes at the typical loop
timing of ready high 97.03 ns, ready low 106.10 ns and quarter 47.55 ns after ready, from
`signoff sim signoff/midstep_sar.toml loop --corner typ`). Split by group with
`benches/logic_power.py four one --codes 64 192 320 448 576 704 832 960 --ready-high 97.03
--ready-low 106.10 --quarter 47.55 --load-ff 5` on the netlist and parasitics of
`benches/flow.py --route-only --cores 1`:

| Group | four-step | one-step |
|---|---|---|
| clock buffers of ready, quarter and the decision clocks | 8.71 pJ | 8.71 pJ |
| latches | 4.66 pJ | 4.66 pJ |
| flip-flops | 4.50 pJ | 4.50 pJ |
| other buffers | 3.03 pJ | 3.03 pJ |
| port buffers | 0.67 pJ | 0.67 pJ |
| other register logic | 1.85 pJ | 1.71 pJ |
| sequencers | 2.66 pJ | 0.88 pJ |
| leakage | 0.57 pJ | 0.56 pJ |

The stock flow built a tree on every clock net that reaches a register, and each tree switched with
every edge of ready or quarter. The ten latches held the decision clocks' enables while ready was
low, so their gates followed ready at every edge, and the resizer buffered outp, the clear and the
pointer bits for fanout and for the setup of the select flags.

The latches are gone. A pointer bit now moves at a falling quarter only while its capacitor's
decision clock is low, so the pointer cannot move while ready is high, and the decision clocks are
plain gates of ready. Ready, quarter and outp reach the pointer bits through a gate for each group
of three capacitors, so that no net on their way has more than eight loads. ready and quarter each
get one buffer before placement, no clock tree is built, and every net that the two reach through
gates is kept from the resizer. The core is 75 um square in a 125 um die.

With these the routed logic draws 11.75 pJ in four-step mode and 10.46 pJ in one-step mode: clock
buffers 0.58 pJ, flip-flops 4.47 pJ, other buffers 0.42 pJ, port buffers 0.34 pJ, other register
logic 3.33 pJ (3.23 pJ one-step), sequencers 2.24 pJ (1.06 pJ one-step) and leakage 0.36 pJ, from
the same command on the netlist of `signoff sim signoff/midstep_sar.toml flow`. The 39 flip-flops
are now the largest part. Each is clocked once a conversion, and report_power counts 53 fJ for a
clock cycle of sg13g2_dfrbpq_1 (see the note on the flip-flop clock energy in OpenSTA).
