# Post-route antenna rounds in place of the stock loop (SKIP_ANTENNA_REPAIR_POST_DRT): the stock repair, then the
# incremental detailed route on the access points the first route stored (-no_pin_access), where the stock round
# computed every access point again (5.5 of its 8 CPU-min in CI). A round whose route stops, leaves DRC entries or
# leaves an antenna violation is routed again with its own pin access, as the stock loop routes it.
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
set most [expr {[info exists ::env(MAX_REPAIR_ANTENNAS_ITER_DRT)] ? $::env(MAX_REPAIR_ANTENNAS_ITER_DRT) : 5}]
while {$rounds < $most && [check_antennas]} {
  if {![repair_antennas]} { break }
  incr rounds
  if {[catch {detailed_route {*}$::all_args -no_pin_access} message]} {
    puts "post-route antenna round $rounds: the route on stored access points stopped ($message)"
    detailed_route {*}$::all_args
  } elseif {[drc_entries] != 0 || [check_antennas]} {
    puts "post-route antenna round $rounds: not clean on stored access points, routed again with pin access"
    detailed_route {*}$::all_args
  } else {
    puts "post-route antenna round $rounds: clean on stored access points"
  }
}
puts "post-route antenna rounds: $rounds"
