# ----------------------------------------------------------------------------
# slack.tcl  Worst routed slack at one Liberty corner
# ----------------------------------------------------------------------------
set corner $::env(SLACK_CORNER)
set results $::env(RESULTS_DIR)

# Only this corner's Liberty is loaded, because a session with both corners
# maps some fast arcs onto the slow cells.
puts "corner $corner"
foreach library $::env([string toupper $corner]_LIB_FILES) {
  puts "liberty $library"
  read_liberty $library
}

# ----------------------------------------------------------------------------
# routed design
# ----------------------------------------------------------------------------
read_db   $results/6_final.odb
read_sdc  $::env(SDC_FILE)
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# slack
# ----------------------------------------------------------------------------
report_units
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2

# worst paths
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
