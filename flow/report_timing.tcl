# Worst setup and hold slack of the routed block at the slow and fast corners
set results $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb

# The project's own SDC is read again, so that the derates are certain to be in force.
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# RCX parasitics of the flow, the same at both corners
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef

set report [open $::env(TIMING_REPORT) w]
foreach corner {slow fast} {
  puts $report "setup $corner [sta::worst_slack -max -corner $corner]"
  puts $report "hold $corner [sta::worst_slack -min -corner $corner]"
}
close $report

# paths for the log
check_setup -verbose
foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -scenes $corner -path_delay min -format full_clock_expanded -digits 3
}
report_checks -path_delay max -to [get_pins -hierarchical */RESET_B] -digits 3
