read_db $::env(FLOW_RESULTS)/6_final.odb
foreach liberty $::env(FLOW_LIBERTY) {
  read_liberty $liberty
}
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_units
check_setup -verbose

# WORST PATHS
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
