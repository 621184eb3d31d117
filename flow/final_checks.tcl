# Worst slack of each corner after extraction, read back by meas.flow

set checks [open $::env(REPORTS_DIR)/6_final_checks.rpt w]

foreach corner $::env(CORNERS) {
  foreach {check min_max} {setup -max hold -min} {
    puts $checks [format "slack %s %s %.4f" $corner $check [sta::worst_slack $min_max -corner $corner]]
    report_checks -path_delay [string trimleft $min_max -] -corner $corner -format full_clock_expanded \
      >> $::env(REPORTS_DIR)/6_corner_paths.rpt
  }
}

close $checks

# The flow's own pictures stop with GUI-0111 on the clock tree's dummy load and leave the session
# open for good, so we skip them. The layout picture is made with KLayout from the GDS instead.
proc ::ord::openroad_gui_compiled {} { return 0 }
