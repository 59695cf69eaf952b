* SAR DAC settling and reference droop

* drive supply and reference
vsup vdd 0 {vdd}
vrefsrc vref_src 0 0.8
rrefsrc vref_src vref 10

* place the DAC and reference
.include spice/sar_dac.spice
xdac top dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vref vdd 0 sar_dac
xref vref vcm vtrig 0 reference

* load the top plate
* The 1 TOhm leak only sets the 0.45 V start of the floating top plate. It moves it by less than 1 uV over the run.
ctop top 0 15f
rleak top top_dc 1e12
vtop top_dc 0 0.45

* drive the code inputs behind 100 Ohm
* Each code edge comes 1.5 ns after its 60 MHz clock edge (10 ns + k x 16.667 ns), the logic's clock-to-code budget, and settling counts from the clock edge.
.param tfirst=10n tclk=16.667n tlog=1.5n tr=100p
.param e1='tfirst+tlog' e2='e1+tclk' e3='e2+tclk' e4='e3+tclk' e5='e4+tclk'
vd9 s9 0 pwl(0 0 'e1' 0 'e1+tr' {vdd})
vd8 s8 0 pwl(0 {vdd} 'e1' {vdd} 'e1+tr' 0)
vd7 s7 0 pwl(0 {vdd} 'e2' {vdd} 'e2+tr' 0 'e3' 0 'e3+tr' {vdd})
vd6 s6 0 pwl(0 {vdd} 'e3' {vdd} 'e3+tr' 0)
vd5 s5 0 pwl(0 {vdd} 'e4' {vdd} 'e4+tr' 0)
vd4 s4 0 pwl(0 {vdd} 'e5' {vdd} 'e5+tr' 0)
rd9 s9 dac9 100
rd8 s8 dac8 100
rd7 s7 dac7 100
rd6 s6 dac6 100
rd5 s5 dac5 100
rd4 s4 dac4 100
vd3 s3 0 {vdd}
vd2 s2 0 {vdd}
vd1 s1 0 {vdd}
vd0 s0 0 {vdd}
rd3 s3 dac3 100
rd2 s2 dac2 100
rd1 s1 dac1 100
rd0 s0 dac0 100

* steps and charge window for the post script
* The supply charge is integrated from the first clock edge to charge_end.
.param steps=5 charge_end=93n
.csparam first_clock = {tfirst}
.csparam clock_period = {tclk}
.csparam code_delay = {tlog}
.csparam code_edge = {tr}
.csparam steps = {steps}
.csparam charge_end = {charge_end}
.save v(top) v(vref) v(vcm) v(vtrig) i(vrefsrc) i(vsup) v(xdac.b9) v(xdac.b8)
.tran 10p 95n

.control
set num_threads=1
run

* write the edges and waveforms for benches/post/dac_settle.tcl
echo "clock $&first_clock $&clock_period" > dac_settle_edges.txt
echo "code $&code_delay $&code_edge" >> dac_settle_edges.txt
echo "steps $&steps" >> dac_settle_edges.txt
echo "charge_end $&charge_end" >> dac_settle_edges.txt
set wr_singlescale
set wr_vecnames
wrdata dac_settle_waveforms.txt v(top) v(vref) v(vcm) v(vtrig) i(vrefsrc) i(vsup)
+ v(xdac.b9) v(xdac.b8)
.endc
.end
