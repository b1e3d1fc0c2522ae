# Worst setup (max) and hold (min) slack at each corner of the routed, extracted design, with the
# SDC's derate, one line each: "CORNER setup|hold SLACK" in ns. scripts/seq_figures.py reads it.
set slack_report $::env(REPORTS_DIR)/6_seq_slack.rpt
set out [open $slack_report w]
foreach corner $::env(CORNERS) {
  puts $out [format "%s setup %.4f" $corner [sta::worst_slack -max -scene $corner]]
  puts $out [format "%s hold %.4f" $corner [sta::worst_slack -min -scene $corner]]
}
close $out
