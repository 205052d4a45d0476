# Slack of the routed logic on extracted parasitics at each corner, with the half-cycle paths by name
source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_route.odb 5_route.sdc
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# parasitics, one extraction for both corners
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
set spef $::env(RESULTS_DIR)/5_route.spef
write_spef $spef
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $spef
}

proc worst_slack {delay corner args} {
  set ends [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack -group_path_count 1 {*}$args]
  if { [llength $ends] == 0 } {
    error "no $delay path at $corner for '$args'"
  }
  set worst {}
  foreach end $ends {
    set slack [get_property $end slack]
    if { $worst eq {} || $slack < $worst } {
      set worst $slack
    }
  }
  return $worst
}

set report [open $::env(REPORTS_DIR)/flow_timing.txt w]

# constraints
check_setup -verbose > $::env(REPORTS_DIR)/flow_check_setup.txt

# size
set cells 0
set area 0.0
set physical [find_physical_only_masters]
foreach instance [[ord::get_db_block] getInsts] {
  set master [$instance getMaster]
  if { [$master getName] in $physical } {
    continue
  }
  incr cells
  set area [expr { $area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]] }]
}
puts $report [format "cells %d" $cells]
puts $report [format "area_um2 %.1f" $area]

# slack by corner
foreach corner $::env(CORNERS) {
  puts $report [format "setup %s %.4f" $corner [worst_slack max $corner]]
  puts $report [format "hold %s %.4f" $corner [worst_slack min $corner]]
  puts $report [format "early_setup %s %.4f" $corner [worst_slack max $corner -from [get_ports early]]]
  puts $report [format "early_hold %s %.4f" $corner [worst_slack min $corner -from [get_ports early]]]
  puts $report [format "code_setup %s %.4f" $corner [worst_slack max $corner -to [get_ports {code[*]}]]]
  puts $report [format "code_hold %s %.4f" $corner [worst_slack min $corner -to [get_ports {code[*]}]]]
}
puts $report "end"
close $report

# paths for the reader
set paths $::env(REPORTS_DIR)/flow_paths.txt
file delete $paths
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded -digits 3 >> $paths
  report_checks -path_delay min -scenes $corner -format full_clock_expanded -digits 3 >> $paths
  report_checks -from [get_ports early] -path_delay max -scenes $corner -format full_clock_expanded -digits 3 >> $paths
  report_checks -to [get_ports {code[*]}] -path_delay max -scenes $corner -format full_clock_expanded -digits 3 >> $paths
}
