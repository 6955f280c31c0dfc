# TIMING_LIBS, TIMING_SDC and RESULTS_DIR come from benches/flow.tcl.
foreach library $::env(TIMING_LIBS) {
    read_liberty $library
}
read_db [file join $::env(RESULTS_DIR) 6_final.odb]
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef [file join $::env(RESULTS_DIR) 6_final.spef]

# DERATES
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# FIGURES
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_checks -path_delay max -format full_clock_expanded -digits 2
report_checks -path_delay min -format full_clock_expanded -digits 2
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"
