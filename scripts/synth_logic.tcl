# Synthesise the SAR logic
yosys -import

set liberty $::env(LIBERTY)
set output $::env(LOGIC_NETLIST)

# read and map
read_slang rtl/sar_logic.sv
synth -top sar_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports

# report and write
tee -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr $output
