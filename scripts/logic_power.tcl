# Estimate the SAR logic's supply current
set liberty $::env(LIBERTY)
set netlist $::env(LOGIC_NETLIST)
set output $::env(LOGIC_POWER)
set supply 1.8

# load the synthesised netlist
read_liberty $liberty
read_verilog $netlist
link_design sar_logic

# clock at 60 MHz, default switching activity on the inputs
create_clock -name clk -period 16.667 [get_ports clk]
set_input_delay 1.0 -clock clk [delete_from_list [all_inputs] [get_ports clk]]
set_load 0.005 [all_outputs]
set_power_activity -input -activity 0.1

# report and convert to current
report_power
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
puts "logic power: $total W"

# write the share for the supply bench
if {![string is double -strict $total] || $total <= 0} {
  puts "logic power: no figure from report_power"
  exit 1
}
set current_ua [expr {$total / $supply * 1e6}]
set file [open $output w]
puts $file "* SAR logic supply current, written by scripts/logic_power.tcl from OpenSTA report_power"
puts $file ".param logic_current_ua = [format %.3f $current_ua]"
close $file
puts "logic current: [format %.1f $current_ua] uA"
