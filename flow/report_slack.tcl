# ============================================================================
# report_slack.tcl   Worst slack of the final layout at each corner
# ============================================================================
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# Constraint check
check_setup -verbose > $::env(REPORTS_DIR)/havcap_check_setup.rpt

# Slack by corner
# Each corner is its own scene, so -scenes keeps the two apart where
# report_worst_slack gives only the worse of them.
foreach corner $::env(CORNERS) {
  foreach path_delay {max min} {
    report_checks -scenes $corner -path_delay $path_delay -format slack_only \
      -digits 4 > $::env(REPORTS_DIR)/havcap_slack_${corner}_${path_delay}.rpt
  }
}
