read_db $env(ODB)

set checked 0
set unconnected 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if {$type ne "POWER" && $type ne "GROUND"} {
      continue
    }
    incr checked
    if {[$iterm getNet] eq "NULL"} {
      incr unconnected
      puts "unconnected supply pin [$inst getName] [[$iterm getMTerm] getName]"
    }
  }
}
puts "supply pins checked: $checked"
puts "supply pins unconnected: $unconnected"
