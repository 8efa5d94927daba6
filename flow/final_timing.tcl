# Slack of one corner on the routed and extracted layout

read_liberty $::env(TIMING_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(PLASAR_SDC)

# The SDC sets loads, so the parasitics are read after it
read_spef $::env(RESULTS_DIR)/6_final.spef

set corner $::env(TIMING_CORNER)
set paths $::env(REPORTS_DIR)/6_paths_$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded > $paths
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded >> $paths
# CLKC's bound, which the grouped paths above can leave out
report_checks -to [get_ports CLKC] -path_delay min_max -format full_clock_expanded >> $paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $paths
check_setup -verbose >> $paths

set summary [open $::env(REPORTS_DIR)/6_slack_$corner.rpt w]
puts $summary [format "corner %s setup_slack %.4f hold_slack %.4f" \
  $corner [worst_slack -max] [worst_slack -min]]
close $summary
