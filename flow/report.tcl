# Routed SAR logic figures
set root [file normalize [file join [file dirname [info script]] ..]]
set work [expr {[info exists ::env(FLOW_WORK)] ? $::env(FLOW_WORK) : "$root/build/flow"}]
set results $work/results/sky130hd/sar_logic/base
set reports $work/reports/sky130hd/sar_logic/base
set logs $work/logs/sky130hd/sar_logic/base
set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set liberty(slow) $liberty_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
set liberty(fast) $liberty_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib

proc fail {message} {
  puts "flow report: $message"
  exit 1
}

proc require {args} {
  foreach path $args {
    if {![file isfile $path]} { fail "missing $path" }
  }
}

# Judge one corner in its own session, so no other corner's Liberty is
# loaded. The parent session starts one for each corner.
if {[info exists ::env(FLOW_REPORT_CORNER)]} {
  set corner $::env(FLOW_REPORT_CORNER)
  read_liberty $liberty($corner)
  read_verilog $results/6_final.v
  link_design sar_logic
  read_spef $results/6_final.spef
  read_sdc $results/6_final.sdc
  set_propagated_clock [all_clocks]
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  set check [expr {$corner eq "slow" ? "max" : "min"}]
  report_checks -path_delay $check -format full_clock_expanded -digits 3
  puts "slack_ns = [worst_slack -$check]"
  exit 0
}

require $results/6_final.v $results/6_final.spef $results/6_final.sdc \
  $logs/5_2_route.log $reports/5_route_drc.rpt $liberty(slow) $liberty(fast)

# read the detailed router's final count
set log [open $logs/5_2_route.log]
set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} [read $log]]
close $log
if {[llength $counts] == 0} { fail "no violation count in 5_2_route.log" }
set violations [lindex $counts end]

# check it against the router's report
set report [open $reports/5_route_drc.rpt]
set listed [regexp -all -line {^\s*violation type:} [read $report]]
close $report
if {$listed != $violations} {
  fail "5_route_drc.rpt lists $listed violations, the log counts $violations"
}

# time each corner
foreach corner {slow fast} {
  puts "flow report: timing at the $corner corner"
  set ::env(FLOW_REPORT_CORNER) $corner
  if {[catch {exec sta -no_init -exit [info script] 2>@1} output]} {
    puts $output
    fail "timing at the $corner corner did not finish"
  }
  unset ::env(FLOW_REPORT_CORNER)
  set file [open $work/report_$corner.log w]
  puts $file $output
  close $file
  if {![regexp -line {^slack_ns = (\S+)$} $output -> slack($corner)]
      || ![string is double -strict $slack($corner)] || abs($slack($corner)) > 1e6} {
    fail "no slack at the $corner corner, see $work/report_$corner.log"
  }
}

puts "router_violations = $violations"
puts "setup_slack_ns = [format %.3f $slack(slow)]"
puts "hold_slack_ns = [format %.3f $slack(fast)]"
