# Sign-off timing and power of the routed logic at one Liberty corner alone, on the flow's final database and SPEF.
# Environment: STA_RESULTS (the flow's results folder), STA_LIB (one Liberty file), STA_SDC, STA_OUT (report prefix),
# STA_VCD (a gate-level run's VCD for power, or empty).
read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_RESULTS)/6_final.spef

# unconstrained endpoints, loops and missing clocks show here; the bench refuses a report that has any
check_setup -verbose > $::env(STA_OUT)_check.rpt
report_worst_slack -max -digits 4 > $::env(STA_OUT)_slack.rpt
report_worst_slack -min -digits 4 >> $::env(STA_OUT)_slack.rpt
report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $::env(STA_OUT)_setup_path.rpt
report_checks -path_delay min -digits 3 > $::env(STA_OUT)_hold_path.rpt
# Power with the activity of the gate-level run's VCD (activity_top.dut is the netlist; its cells' pins keep their
# names through the flow, and pins the flow added take what OpenSTA propagates from them), else every net at 10 %
# toggles a cycle: the activity OpenSTA propagates from its inputs' default alone grows without bound through the
# multipliers' XOR trees (300 mW at tt, some 12 transitions a cell a cycle). One report a session: a second one
# after read_vcd repeats the first.
if {$::env(STA_VCD) ne ""} {
  read_vcd -scope activity_top/dut $::env(STA_VCD)
  report_activity_annotation > $::env(STA_OUT)_activity.rpt
} else {
  set_power_activity -global -activity 0.1 -duty 0.5
}
report_power -digits 6 > $::env(STA_OUT)_power.rpt

# cells and area of the logic: fill, tap and decap cells are not logic
set block [ord::get_db_block]
set dbu [$block getDefUnits]
set cells 0
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[regexp {__(fill|tapvpwrvgnd|decap)_} [$master getName]]} { continue }
  incr cells
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
# a signal net with two or more pins and no wire is unrouted
set unrouted 0
foreach net [$block getNets] {
  if {[$net getSigType] ne "SIGNAL"} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
set core [$block getCoreArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set out [open $::env(STA_OUT)_cells.rpt w]
puts $out "cells $cells"
puts $out "cell_area_um2 [format %.3f $cell_area]"
puts $out "core_area_um2 [format %.3f $core_area]"
puts $out "unrouted_nets $unrouted"
close $out
