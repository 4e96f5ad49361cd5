# Worst slack of each path group and the power, one report a corner, after the final report's
# extraction. Slack and power in SI units; "none" where a group has no path.
foreach corner $::env(CORNERS) {
  set f [open $::env(REPORTS_DIR)/6_corner_$corner.rpt w]
  puts $f "corner $corner"
  foreach group [sta::path_group_names] {
    foreach {check delay} {setup max hold min} {
      set paths [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 \
        -path_group [list $group]]
      if { [llength $paths] } {
        set slack [sta::time_ui_sta [get_property [lindex $paths 0] slack]]
      } else {
        set slack none
      }
      puts $f "$check [string map {" " _} $group] $slack"
    }
  }
  set keys(-corner) $corner
  lassign [sta::design_power [sta::parse_scene keys]] internal switching leakage total
  puts $f "power_w $total"
  puts $f "area_um2 [expr {[rsz::design_area] * 1e12}]"
  close $f
}
