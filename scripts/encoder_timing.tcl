# Encoder timing after routing

source $::env(SCRIPTS_DIR)/load.tcl
load_design 5_route.odb 5_route.sdc
set_propagated_clock [all_clocks]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(RESULTS_DIR)/5_route.spef
read_spef $::env(RESULTS_DIR)/5_route.spef

# Report each corner
set report $::env(ENCODER_TIMING_REPORT)
close [open $report w]
foreach corner $::env(CORNERS) {
  set stream [open $report a]
  puts $stream "corner $corner"
  close $stream
  report_checks -scenes $corner -path_delay max -format end -digits 4 -no_line_splits >> $report
  report_checks -scenes $corner -path_delay min -format end -digits 4 -no_line_splits >> $report
}

# Keep the worst paths for reading
foreach corner $::env(CORNERS) {
  report_checks -scenes $corner -path_delay max -fields {slew cap fanout} -digits 3 \
    > $::env(REPORTS_DIR)/encoder_setup_$corner.rpt
  report_checks -scenes $corner -path_delay min -digits 3 \
    > $::env(REPORTS_DIR)/encoder_hold_$corner.rpt
}
