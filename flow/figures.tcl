# worst slack of one corner, over every path group
proc corner_slack { corner path_delay } {
  sta::redirect_string_begin
  report_checks -path_delay $path_delay -scenes $corner -format slack_only
  set text [sta::redirect_string_end]
  set worst ""
  foreach line [split $text "\n"] {
    if { [regexp {^\S.*\s(-?[0-9]+\.[0-9]+)\s*$} $line -> slack] } {
      if { $worst == "" || $slack < $worst } {
        set worst $slack
      }
    }
  }
  if { $worst == "" } {
    error "no $path_delay slack reported for corner $corner"
  }
  return $worst
}

proc record_paths { corner } {
  set reports $::env(REPORTS_DIR)
  report_checks -path_delay max -scenes $corner -group_path_count 3 -fields {slew cap fanout} \
    -digits 3 > $reports/ctrl_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -group_path_count 3 -fields {slew cap fanout} \
    -digits 3 > $reports/ctrl_hold_$corner.rpt
  report_checks -path_delay max -scenes $corner -from [get_ports {HI LO}] \
    -fields {slew cap fanout} -digits 3 > $reports/ctrl_decision_$corner.rpt
}

# delay line as the RTL gives it
foreach {name master} {delay_first sg13g2_dlygate4sd3_1 delay_second sg13g2_dlygate4sd3_1
    delay_third sg13g2_dlygate4sd3_1 delay_fourth sg13g2_dlygate4sd3_1
    delay_fifth sg13g2_dlygate4sd2_1} {
  set cell [get_cells $name]
  if { $cell == "" || [get_property $cell ref_name] != $master } {
    error "delay cell $name is no longer a $master"
  }
}
report_clock_latency > $::env(REPORTS_DIR)/ctrl_clock_latency.rpt

# slow corner
set setup_slack [corner_slack slow max]
set hold_slack [corner_slack slow min]
record_paths slow

# fast corner
# The SDC gives HI and LO the slow_cold decision time, which against the fast delay line would
# pair slow data with a fast strobe. The fast corner's setup is timed with the decision at
# fast_hot instead, tdec_1mv_ps = 411.08 in the run
# signoff sim signoff/baker_bridge.toml quantizer --corner fast_hot -j 1
set fast_decision_ns 0.41
set_input_delay -clock CLK -max $fast_decision_ns [get_ports {HI LO}]
set setup_slack [expr { min($setup_slack, [corner_slack fast max]) }]
set hold_slack [expr { min($hold_slack, [corner_slack fast min]) }]
record_paths fast

set figures [open $::env(RESULTS_DIR)/ctrl_figures.txt w]
puts $figures "setup_slack_ns = [format %.4f $setup_slack]"
puts $figures "hold_slack_ns = [format %.4f $hold_slack]"
close $figures
