# loop at fast: bit cycle 162.4 ns, ready high for D plus the comparator reset (78.6 ns),
# quarter the D/2 tap of the delay line, 37.9 ns behind ready on both edges
set cycle 162.4
set ready_high 78.6
set lag 37.9

create_clock -name ready -period $cycle -waveform [list 0 $ready_high] [get_ports ready]
create_clock -name quarter -period $cycle \
  -waveform [list $lag [expr {$ready_high + $lag}]] [get_ports quarter]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_max_fanout 8 [current_design]

# bridges from the analog blocks with 0.2 ns edges, and each output into a block's input
# inverter and its wire
set_input_transition 0.2 [all_inputs]
set_load 0.005 [all_outputs]

# outp settles as the comparator decides and ready follows through the ready detector,
# 0.43 ns later at slow and 0.21 ns at fast. outp returns low 0.27 ns (slow) and 0.09 ns
# (fast) before ready falls. Setup is judged with the slow cells, so its lead is the slow
# loop's, and hold with the fast cells and the fast loop's.
set_input_delay -clock ready -max [expr {$cycle - 0.4}] [get_ports outp]
set_input_delay -clock ready -min [expr {$ready_high - 0.1}] [get_ports outp]

# hold rises while ready is low and quarter high, as after a falling ready. run's first
# falling quarter then follows by D/2, and the first decision by D plus the decision time.
# one_step stays still over a conversion and takes the same place.
set_input_delay -clock ready -clock_fall 0 [get_ports {hold one_step}]

# rst_n and sample reach only asynchronous clears, and change while the loop is idle. They
# are timed from a virtual clock halfway between a falling ready and a falling quarter, so
# that no clear is released on a clock edge of the periodic waveform.
set idle [expr {$ready_high + $lag / 2}]
create_clock -name idle -period $cycle -waveform [list $idle [expr {$idle + $cycle / 2}]]
set_input_delay -clock idle 0 [get_ports {rst_n sample}]

# every output must settle within 2 ns of the input edge that moves it. The shortest step
# of a capacitor lasts D/2 (37.9 ns) and its bottom plate settles within it, so a late
# enable takes at most 5 % of it. Paths from the clock ports through the decode count from
# the port. The output delay only keeps a hold check, that no output moves ahead of its
# edge, because the budgets replace its setup check.
set_output_delay 0 -clock ready [all_outputs]
set_max_delay 2.0 -from [get_clocks {ready quarter idle}] -to [all_outputs]
set_max_delay 2.0 -from [get_ports {ready quarter}] -to [all_outputs]
