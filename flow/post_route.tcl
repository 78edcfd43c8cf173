# nets with two or more pins and no routed wire, for the violation count
set unrouted 0
set report [open $::env(REPORTS_DIR)/5_route_unrouted.rpt w]
foreach net [[ord::get_db_block] getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [llength [$net getITerms]] + [llength [$net getBTerms]] < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" } {
    incr unrouted
    puts $report "unrouted net [$net getName]"
  }
}
puts $report "unrouted_nets $unrouted"
close $report
