# ==============================================================================
# slack.tcl    worst slack of the routed logic at one corner
# ==============================================================================
# One corner a session, so that no clock latency mixes the slow and fast views.

foreach library $::env(JUDGE_LIBS) {
  read_liberty $library
}
read_db   $::env(JUDGE_ODB)
read_sdc  $::env(JUDGE_SDC)
read_spef $::env(JUDGE_SPEF)
set_propagated_clock [all_clocks]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Report
report_units
check_setup -verbose
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
