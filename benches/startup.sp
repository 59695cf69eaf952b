* Bias start-up with fast and slow supply ramps

* ramp one copy in 10 ns
* Its settling counts from the start of the ramp at t = 0.
.param fast_ramp = 10n
.param slow_ramp = 100u
vfast vdd_fast 0 pwl(0 0 {fast_ramp} {vdd})
vfastload load_fast 0 pwl(0 0 {fast_ramp} {vdd})
xfast vdd_fast 0 holder_fast peak_fast trig_fast preamp_fast bias
vsensefast load_fast sense_fast 0
xloadfast0 holder_fast holder_fast sense_fast load_fast sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadfast1 peak_fast peak_fast load_fast load_fast sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadfast2 trig_fast trig_fast load_fast load_fast sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadfast3 preamp_fast preamp_fast load_fast load_fast sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp the other copy over 100 us
* Its settling counts from the supply reaching its final value at 100 us.
vslow vdd_slow 0 pwl(0 0 {slow_ramp} {vdd})
vslowload load_slow 0 pwl(0 0 {slow_ramp} {vdd})
xslow vdd_slow 0 holder_slow peak_slow trig_slow preamp_slow bias
vsenseslow load_slow sense_slow 0
xloadslow0 holder_slow holder_slow sense_slow load_slow sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadslow1 peak_slow peak_slow load_slow load_slow sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadslow2 trig_slow trig_slow load_slow load_slow sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadslow3 preamp_slow preamp_slow load_slow load_slow sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* final currents are averaged from settled to the end of the run
.param settled = 125u
.param stop_time = 130u
.csparam slow_ramp = {slow_ramp}
.csparam settled = {settled}
.csparam stop_time = {stop_time}
.save i(vsensefast) i(vsenseslow) i(vfast)
.tran 2n {stop_time}

.control
set num_threads=1
run

* write the settling starts and currents for benches/post/startup.tcl
echo "fast 0" > startup_ramps.txt
echo "slow $&slow_ramp" >> startup_ramps.txt
echo "final $&settled $&stop_time" >> startup_ramps.txt
set wr_singlescale
set wr_vecnames
wrdata startup_currents.txt i(vsensefast) i(vsenseslow) i(vfast)
.endc
.end
