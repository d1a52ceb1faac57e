# Trees go on the clock nets that reach a flip-flop or a latch through more than one load, given
# to the tree builder by name. The sequencers' gated ready and quarter reach only the decode on
# the way to the ports, and a tree there put two buffer levels into the decode's 2 ns budget.
# The stock script clones the clock inverters just before the tree, so that is done here first.
# Its second pass renames the clones' nets again, but each of them drives one flip-flop.
repair_clock_inverters

proc reaches_register {net depth} {
  foreach iterm [$net getITerms] {
    if {![$iterm isInputSignal]} {
      continue
    }
    set inst [$iterm getInst]
    if {[[$inst getMaster] isSequential]} {
      return 1
    }
    if {$depth < 3} {
      foreach output [$inst getITerms] {
        set next [$output getNet]
        if {[$output isOutputSignal] && $next ne "NULL"
            && [reaches_register $next [expr {$depth + 1}]]} {
          return 1
        }
      }
    }
  }
  return 0
}

set roots {}
set skipped {}
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "CLOCK"} {
    continue
  }
  if {[llength [$net getITerms]] > 2 && [reaches_register $net 0]} {
    lappend roots [$net getName]
  } else {
    lappend skipped [$net getName]
  }
}
puts "clock tree roots: [join $roots { }]"
puts "clock nets without a tree: [join $skipped { }]"
set ::env(CTS_ARGS) [concat $::env(CTS_ARGS) [list -clk_nets [join $roots " "]]]
