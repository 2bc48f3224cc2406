source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef
set_power_activity -input -activity 0.1

report_units
foreach corner $::env(CORNERS) {
  puts "setup $corner"
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3
  puts "hold $corner"
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3
  puts "power $corner"
  report_power -scene $corner -digits 4
}

puts "cells"
report_cell_usage
puts "die [ord::get_die_area]"
puts "report finished"
