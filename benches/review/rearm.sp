* Flag still high at re-arm, then a second pulse

.include spice/sylvan_peak.spice

.include benches/stimuli.spice

* force held low
rforce force 0 50

* 0.5 V pulse, then a 0.3 V pulse that starts 60 ns after the first re-arms
* The first event's flag stays high through its conversion, because vin has
* fallen far below the held peak by then.
.param first_start = 400n
.param second_start = 760n
.param stop_time = 1150n
bpulse pulse_source 0 v = baseline + 0.5 * crrc(first_start) + 0.3 * crrc(second_start)
rsource pulse_source vin 300

xdut vin vref clk rst_n force code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0 ready peak busy vdd 0 sylvan_peak

.csparam supply = {vdd}
.csparam second_start = {second_start}
.csparam stop_time = {stop_time}
.save v(ready) v(peak) v(xdut.track) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 0.1n {stop_time} 0 0.5n

.control
set num_threads=1
run

* write the table and waveforms for benches/post/rearm.tcl
echo "supply $&supply" > rearm_events.txt
echo "second_start $&second_start" >> rearm_events.txt
echo "stop_time $&stop_time" >> rearm_events.txt
set wr_singlescale
set wr_vecnames
wrdata rearm_waveforms.txt v(ready) v(peak) v(xdut.track) v(code9) v(code8)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
