read_db $::env(FLOW_ODB)
foreach library $::env(FLOW_LIBERTY) {
  read_liberty $library
}
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# An unconstrained endpoint would leave its paths out of the worst slack.
if { ![check_setup -verbose] } {
  puts stderr "check_setup found unconstrained or unclocked paths"
  exit 1
}

# PATH REPORTS
set report $::env(FLOW_REPORT)
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report

puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"

# CELLS AND OUTLINE
# Filler cells are spacers in the LEF and count neither as cells nor as area.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master getType] eq "CORE_SPACER" } {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts "cells = $cells"
puts "area_um2 = [format %.1f $area]"

set die [$block getDieArea]
set core [$block getCoreArea]
puts "die_width_um = [format %.2f [expr {double([$die dx]) / $micron}]]"
puts "die_height_um = [format %.2f [expr {double([$die dy]) / $micron}]]"
puts "core_width_um = [format %.2f [expr {double([$core dx]) / $micron}]]"
puts "core_height_um = [format %.2f [expr {double([$core dy]) / $micron}]]"
