# Post-route antenna rounds in place of the stock loop (SKIP_ANTENNA_REPAIR_POST_DRT): the stock repair, then the
# incremental detailed route on the access points the first route stored (-no_pin_access), where the stock round
# computed every access point again (5.5 of its 8 CPU-min in CI). A round whose route stops or leaves DRC entries is
# routed again with its own pin access, as the stock loop routes it. A round that leaves only antenna violations goes
# on to the next round's repair (a net that one diode did not cure takes another there; routing it again with pin
# access first cost 3-4 minutes a round and left the same violation); if the rounds end with antenna violations on
# stored access points, one last route with pin access follows.
proc drc_entries {} {
  # entries in the detailed router's report; a missing report counts as not clean
  set path $::env(REPORTS_DIR)/5_route_drc.rpt
  if {![file exists $path]} { return -1 }
  set file [open $path]
  set text [read $file]
  close $file
  return [regexp -all {violation type:} $text]
}

set rounds 0
set stored 0
set most [expr {[info exists ::env(MAX_REPAIR_ANTENNAS_ITER_DRT)] ? $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) : 5}]
while {$rounds < $most && [check_antennas]} {
  if {![repair_antennas]} { break }
  incr rounds
  set stored 0
  if {[catch {detailed_route {*}$::all_args -no_pin_access} message]} {
    puts "post-route antenna round $rounds: the route on stored access points stopped ($message)"
    detailed_route {*}$::all_args
  } elseif {[drc_entries] != 0} {
    puts "post-route antenna round $rounds: DRC entries on stored access points, routed again with pin access"
    detailed_route {*}$::all_args
  } elseif {[check_antennas]} {
    puts "post-route antenna round $rounds: antenna violations left on stored access points, to the next round"
    set stored 1
  } else {
    puts "post-route antenna round $rounds: clean on stored access points"
  }
}
if {$stored && [check_antennas]} {
  puts "post-route antenna rounds ended with violations on stored access points: routed again with pin access"
  detailed_route {*}$::all_args
}
puts "post-route antenna rounds: $rounds"
