# Routed SAR logic supply current
set root [file normalize [file join [file dirname [info script]] ..]]
set work [expr {[info exists ::env(FLOW_WORK)] ? $::env(FLOW_WORK) : "$root/build/flow"}]
set results $work/results/sky130hd/sar_logic/base
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set vcd $::env(LOGIC_VCD)
set output $::env(LOGIC_POWER)
set supply 1.8

foreach path [list $liberty $results/6_final.v $results/6_final.spef $results/6_final.sdc $vcd] {
  if {![file isfile $path]} {
    puts "logic power: missing $path"
    exit 1
  }
}

# load the routed design at the typical corner
read_liberty $liberty
read_verilog $results/6_final.v
link_design sar_logic
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

# annotate every pin from the event sequence
read_vcd -scope power_tb/dut $vcd
with_output_to_variable annotation { report_activity_annotation }
puts $annotation
if {![regexp -line {^unannotated\s+(\d+)} $annotation -> unannotated] || $unannotated != 0} {
  puts "logic power: pins without activity from $vcd"
  exit 1
}

# report and convert to current
report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
if {![string is double -strict $total] || $total <= 0} {
  puts "logic power: no figure from report_power"
  exit 1
}
set current_ua [expr {$total / $supply * 1e6}]

# write the share for the supply bench
set file [open $output w]
puts $file "* SAR logic supply current, written by flow/power.tcl from OpenSTA report_power"
puts $file "* on the routed netlist at tt, 25 C, 1.8 V with its parasitics and the"
puts $file "* activity of flow/power_tb.sv (one 0.5 V event every 500 ns, 60 MHz clock)"
puts $file ".param logic_current_ua = [format %.3f $current_ua]"
close $file
puts "logic current: [format %.1f $current_ua] uA"
