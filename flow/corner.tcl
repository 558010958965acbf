# one corner a session: the routed design, its own Liberty alone, the
# constraint file and the extracted parasitics

set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $corner"
foreach library [get_libs *] {
  puts "library [get_name $library]"
}
report_parasitic_annotation

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_tns -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

if { $corner == "typical" } {
  report_design_area
  puts "die area [ord::get_die_area]"
  set cells 0
  foreach instance [[ord::get_db_block] getInsts] {
    if { [[$instance getMaster] getType] == "CORE" } {
      incr cells
    }
  }
  puts "cells $cells"
  report_cell_usage

  # without simulated activity, every data pin toggles in one cycle of ten
  set_power_activity -global -activity 0.1 -duty 0.5
  report_power -digits 6

  check_antennas
}
