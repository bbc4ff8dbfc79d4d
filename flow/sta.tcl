# Routed slack at one Liberty corner

set corner  $::env(STA_CORNER)
set results $::env(STA_RESULTS)

# Read the routed design
foreach lib $::env(STA_LIBS) {
  read_liberty $lib
}
read_verilog $results/6_final.v
link_design $::env(STA_TOP)
read_spef $results/6_final.spef
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Apply the 5 % derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

# Print the worst of setup and hold
set setup [worst_slack -max]
set hold  [worst_slack -min]
puts "setup_slack_ns = [format %.4f $setup]"
puts "hold_slack_ns = [format %.4f $hold]"
puts "slack_${corner}_ns = [format %.4f [expr {min($setup, $hold)}]]"
exit
