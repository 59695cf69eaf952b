# SAR logic constraints
current_design sar_logic

# 60 MHz clock
set clock_period 16.667
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# budget a fifth of the period at the ports
set port_delay [expr {0.2 * $clock_period}]
set_input_delay $port_delay -clock clk [get_ports {rst_n force_start}]
set_output_delay $port_delay -clock clk [all_outputs]
set_load 0.005 [all_outputs]

# The comparator is strobed on the falling edge, so its decision comes
# from that edge.
set_input_delay $port_delay -clock clk -clock_fall [get_ports decision]

# The flag arrives at any time. It is synchronised, and it stops the holder
# through the stop flop, which no budget times.
set_false_path -from [get_ports peak]

# The array's drivers must see each new code within 1.5 ns of the rising edge.
set_output_delay [expr {$clock_period - 1.5}] -clock clk [get_ports {dac[*]}]

# The trigger opens the switch and lowers b5 without the clock. It is a
# clock of its own here, so both are timed from its edge against the 2 ns
# budget from the trigger's crossing.
create_clock -name trig_edge -period $clock_period [get_ports trig]
set_clock_groups -asynchronous -group clk -group trig_edge
set_output_delay [expr {$clock_period - 2.0}] -clock trig_edge [get_ports {track dac[5]}]
