# ------------------------------------------------------------------------------------------
# sta.tcl  routed timing and antennas of cal_ctrl, one corner
# ------------------------------------------------------------------------------------------
# openroad -exit -no_init flow/sta.tcl, with CAL_CTRL_ODB, CAL_CTRL_SPEF, CAL_CTRL_SDC,
# CAL_CTRL_LIBS (this corner's Liberty), CAL_CTRL_REPORT (text report) set.
# Prints "figure: NAME VALUE" lines for flow/run.py.

read_db $::env(CAL_CTRL_ODB)
foreach lib $::env(CAL_CTRL_LIBS) {
  read_liberty $lib
}
read_spef $::env(CAL_CTRL_SPEF)
set ::clock_tree_built 1
read_sdc $::env(CAL_CTRL_SDC)
set_propagated_clock [all_clocks]

# 5% derate, set here too
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set report $::env(CAL_CTRL_REPORT)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 4 > $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
report_checks -unconstrained -path_delay min_max -digits 4 >> $report

# Every register clocked, every endpoint constrained: warnings counted
set setup_file "$report.check_setup"
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops \
  -generated_clocks > $setup_file
set file [open $setup_file]
set warnings [regexp -all -line {^Warning} [read $file]]
close $file

puts "figure: setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "figure: hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "figure: setup_warnings $warnings"
puts "figure: setup_endpoints [llength [sta::endpoints]]"
puts "figure: max_slew_violations [sta::max_slew_violation_count]"
puts "figure: max_cap_violations [sta::max_capacitance_violation_count]"
puts "figure: max_fanout_violations [sta::max_fanout_violation_count]"

if {[info exists ::env(CAL_CTRL_ANTENNA)]} {
  set antenna_nets [check_antennas -report_file $::env(CAL_CTRL_ANTENNA)]
  puts "figure: antenna_nets $antenna_nets"
}
