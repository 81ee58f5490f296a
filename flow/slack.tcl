# ==============================================================================
# slack.tcl  Worst setup and hold slack of the routed sar_ctrl
# ==============================================================================
set results $::env(SAR_CTRL_RESULTS)
set corner  $::env(SAR_CTRL_CORNER)

read_db $results/6_final.odb
foreach lib $::env(SAR_CTRL_LIB) {
  read_liberty $lib
}
set ::clock_tree_built 1
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

puts "corner $corner"
puts "setup_slack [sta::worst_slack_cmd max]"
puts "hold_slack [sta::worst_slack_cmd min]"
