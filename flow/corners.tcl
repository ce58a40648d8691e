# Worst paths at each corner, after the final extraction
proc clock_name { clock } {
  if { $clock eq "" || $clock eq "NULL" } {
    return none
  }
  return [get_name $clock]
}

proc path_line { path } {
  return [format "%.4f from %s %s to %s %s" [get_property $path slack] \
    [get_full_name [get_property $path startpoint]] [clock_name [get_property $path startpoint_clock]] \
    [get_full_name [get_property $path endpoint]] [clock_name [get_property $path endpoint_clock]]]
}

set summary [open $::env(REPORTS_DIR)/6_corners.rpt w]
set paths_file $::env(REPORTS_DIR)/6_corners_paths.rpt
close [open $paths_file w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set worst [lindex [find_timing_paths -path_delay $delay -scenes $corner -sort_by_slack] 0]
    if { $worst ne "" } {
      puts $summary "$corner $delay worst [path_line $worst]"
    }

    # Synthesis makes the clock gate's AND a nand2, on which OpenSTA infers a gating check. It is listed
    # so that the bench fails if the check is ever lost.
    set gating [find_timing_paths -path_delay $delay -scenes $corner -path_group [list {gated clock}]]
    foreach path $gating {
      puts $summary "$corner $delay gating [path_line $path]"
    }

    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap} -digits 4 >> $paths_file
    report_checks -path_delay $delay -scenes $corner -path_group [list {gated clock}] \
      -format full_clock_expanded -digits 4 >> $paths_file
  }
}
close $summary
