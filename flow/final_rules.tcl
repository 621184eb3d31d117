# Routing rules and antennas of the final layout, fill cells in, read back by meas.flow
# Inside the flow's final report session the router's checker reported 111 shorts and min-area faults that
# neither the router nor a fresh session on the same database sees, so it runs here in a session of its own.
read_db $::env(RESULTS_DIR)/6_final.odb

drt::check_drc -output_file $::env(REPORTS_DIR)/6_final_drc.rpt -marker_name final_drc
set category [[ord::get_db_block] findMarkerCategory final_drc]
if { $category == "NULL" } {
  error "check_drc left no marker category"
}
set antenna_nets [check_antennas -report_file $::env(REPORTS_DIR)/6_final_antennas.rpt]

set rules [open $::env(REPORTS_DIR)/6_final_rules.rpt w]
puts $rules "drc [$category getMarkerCount]"
puts $rules "antenna_nets $antenna_nets"
close $rules
