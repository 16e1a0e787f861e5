# Post-route antenna rounds in place of the stock loop (SKIP_ANTENNA_REPAIR_POST_DRT): the same repair and
# incremental detailed route, with diodes also where a routed net comes within the margin of its limit, so that the
# nets a round reroutes seldom need another round with its own pin access (the stock loop took two rounds on the
# lean logic, 10 violations and then 1 that the reroute made, 5 CPU-min of pin access each).
set rounds 0
while {$rounds < $::env(MAX_REPAIR_ANTENNAS_ITER_DRT)} {
  if {![repair_antennas -ratio_margin $::env(DRT_ANTENNA_MARGIN_PCT)]} { break }
  detailed_route {*}$::all_args
  incr rounds
  if {![check_antennas]} { break }
}
puts "post-route antenna rounds: $rounds"
