# Slack by corner on the global route's parasitics
set report [open [file join $::env(REPORTS_DIR) 5_1_corners.rpt] w]
puts $report "time unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
foreach corner $::env(CORNERS) {
  puts $report [format "%s setup_slack %.2f" $corner [sta::worst_slack -max -scene $corner]]
  puts $report [format "%s hold_slack %.2f" $corner [sta::worst_slack -min -scene $corner]]
}

set clocked [dict create]
foreach clock [all_clocks] {
  foreach register [all_registers -clock $clock -edge_triggered] {
    dict set clocked [get_full_name $register] 1
  }
}
puts $report "registers [llength [all_registers -edge_triggered]] clocked [dict size $clocked]"
close $report
