# ready and quarter are clocks, which the stock port buffering leaves out, so each gets a buffer
# of its own here. The smallest one drives the three group gates well within the output budget.
# outp reaches the same groups and gets the same buffer, with its port net kept from the stock
# port buffering. The buffers and every net that the three reach through gates, up to the
# register pins and the ports, are kept from the resizer, which would otherwise buffer them.
set buffered {}
foreach port {ready quarter outp} {
  set buffer [insert_buffer -buffer_cell sg13g2_buf_1 -net $port -buffer_name ${port}_buffer \
    -net_name ${port}_buffered]
  # the final global_connect skips instances kept from the resizer, so the supplies of the
  # buffer are connected here, before it is kept
  global_connect
  set_dont_touch $buffer
  set output [get_pins -of_objects $buffer -filter "direction == output"]
  lappend buffered [get_nets -of_objects $output]
}
set_dont_touch [get_nets outp]

proc keep_clock_nets {net} {
  $net setDoNotTouch 1
  foreach iterm [$net getITerms] {
    if {![$iterm isInputSignal]} {
      continue
    }
    set inst [$iterm getInst]
    if {[[$inst getMaster] isSequential]} {
      continue
    }
    foreach output [$inst getITerms] {
      set next [$output getNet]
      if {[$output isOutputSignal] && $next ne "NULL" && ![$next isDoNotTouch]} {
        keep_clock_nets $next
      }
    }
  }
}

set block [ord::get_db_block]
foreach net $buffered {
  keep_clock_nets [sta::sta_to_db_net $net]
}
set kept 0
foreach net [$block getNets] {
  if {[$net isDoNotTouch]} {
    incr kept
  }
}
puts "nets kept from the resizer: $kept"
