source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# WORST SLACK AT EACH CORNER
set report [open $::env(REPORTS_DIR)/kisal_slack.rpt w]
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set paths [find_timing_paths -path_delay $path_delay -corner $corner -group_path_count 1]
    if { [llength $paths] == 0 } {
      error "no $check path at the $corner corner"
    }
    set worst [tcl::mathfunc::min {*}[lmap path $paths {get_property $path slack}]]
    puts $report "$check $corner [format %.4f $worst] [llength $paths]"
  }
}
close $report
