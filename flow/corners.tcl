# worst setup and hold slack of each corner, after extraction (reports/6_corners.rpt)
set corners_file [open $::env(REPORTS_DIR)/6_corners.rpt w]
puts $corners_file "time unit [sta::unit_scale_abbreviation time][sta::unit_suffix time]"
foreach corner $::env(CORNERS) {
  puts $corners_file [format "corner %s setup %.4f hold %.4f" $corner \
    [sta::worst_slack -max -corner $corner] [sta::worst_slack -min -corner $corner]]
}
close $corners_file
