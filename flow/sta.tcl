# DESIGN AND CORNERS
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# SLACK
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts "$corner setup_slack_ns = [sta::format_time [sta::worst_slack_scene $scene max] 4]"
  puts "$corner hold_slack_ns = [sta::format_time [sta::worst_slack_scene $scene min] 4]"
}

# WORST PATHS
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -format full_clock
}
