# loop at fast, from 'signoff sim signoff/midstep_sar.toml loop --corner fast' at the common mode
# of vref/2, whose cycle is the shorter of the two: bit cycle 162.37 ns, ready high 78.64 ns,
# quarter rising 38.15 ns after ready rises and falling 37.90 ns after ready falls
set cycle 162.37
set ready_high 78.64
set quarter_rise 38.15
set quarter_fall [expr {$ready_high + 37.90}]

# quarter is the delay line's tap of ready, so both clocks share one waveform. Each reaches the
# logic through one buffer and a gate for each group of three capacitors, and the register
# clocks, the sequencer decode and restore are gates after those. The clocks propagate through
# the gates, with no tree. OpenSTA infers a clock-gating check only where the gated clock reaches
# a flip-flop or a latch, so the gates of the sequencers and of restore have none. Their enables
# are pointer bits, launched by a falling quarter 37.9 ns after ready falls and 45.8 ns before it
# rises, and the static one_step.
create_clock -name ready -period $cycle -waveform [list 0 $ready_high] [get_ports ready]
create_clock -name quarter -period $cycle -waveform [list $quarter_rise $quarter_fall] \
  [get_ports quarter]
if {[info exists ::clocks_propagated] && $::clocks_propagated} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_fanout 8 [current_design]

# bridges from the analog blocks with 0.2 ns edges, and each output into a block's input
# inverter and its wire
set_input_transition 0.2 [all_inputs]
set_load 0.005 [all_outputs]

# outp settles as the comparator decides, and ready follows through the ready detector 0.43 ns
# later at slow and 0.21 ns at fast, in a copy of the loop bench's deck that measures both edges.
# outp returns low 0.27 ns (slow) and 0.09 ns (fast) before ready falls. Setup is judged with the
# slow cells and hold with the fast ones, so each takes its own corner's lead, rounded toward the
# worse side.
set_input_delay -clock ready -max [expr {$cycle - 0.4}] [get_ports outp]
set_input_delay -clock ready -min [expr {$ready_high - 0.1}] [get_ports outp]

# hold moves while the loop is parked, with ready low and quarter high as after a falling ready.
# Run then lets quarter fall D/2 later, and the first decision follows D plus the decision
# time after that. one_step changes only between conversions.
set_input_delay -clock ready -clock_fall 0 [get_ports {hold one_step}]

# rst_n and sample reach only the asynchronous clears and change while the loop is parked.
# They are timed from a virtual clock halfway between a falling ready and a falling quarter,
# so that the release of a clear is checked against both clocks.
set idle [expr {($ready_high + $quarter_fall) / 2}]
create_clock -name idle -period $cycle -waveform [list $idle [expr {$idle + $cycle / 2}]]
set_input_delay -clock idle 0 [get_ports {rst_n sample}]

# every output must settle within 2 ns of the input edge that moves it, about 5 % of the shortest
# step of a capacitor (D/2). The budget counts from the clock port, so the decode from ready and
# quarter to the way enables and restore is held to it whole. The output delay keeps the hold
# check, that no output moves ahead of its edge. OpenSTA leaves the flip-flops' clear-to-output
# arcs untimed, so the clear as hold falls is checked by the gate-level run alone.
set_output_delay 0 -clock ready [all_outputs]
set_max_delay 2.0 -from [get_clocks {ready quarter idle}] -to [all_outputs]

# The pointer bits move at a falling quarter while ready is low, where every stepped capacitor's
# way already follows the levels of ready and quarter, so no way enable moves with them. Their
# paths through the group and capacitor gates to those outputs are held to the time before ready
# rises again instead, the same time that the clock-gating checks of those gates have. restore
# moves with the pointer bits at five of its six edges, so it keeps the 2 ns budget.
set_max_delay [expr {$cycle - $quarter_fall}] -from [all_registers -fall_clock quarter] \
  -to [get_ports {run eoc code* ref_* q3_* half_* q1_n_* low_n_*}]

