* Over-range pulse

.include spice/sylvan_peak.spice

.include benches/stimuli.spice

* force held low
rforce force 0 50

* 0.6 V pulse, 0.1 V above the range, then a 0.1 V pulse
.param first_start = 100n
.param last_start = 700n
.param stop_time = 1100n
bpulse pulse_source 0 v = baseline + 0.6 * crrc(first_start) + 0.1 * crrc(last_start)
rsource pulse_source vin 300

xdut vin vref clk rst_n force code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0 ready peak busy vdd 0 sylvan_peak

.csparam supply = {vdd}
.csparam last_start = {last_start}
.csparam stop_time = {stop_time}
.save v(xdut.top) v(ready) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3)
+ v(code2) v(code1) v(code0)
.tran 0.1n {stop_time} 0 0.5n

.control
set num_threads=1
run

* write the table and waveforms for benches/post/over_range.tcl
echo "supply $&supply" > over_range_events.txt
echo "last_start $&last_start" >> over_range_events.txt
echo "stop_time $&stop_time" >> over_range_events.txt
set wr_singlescale
set wr_vecnames
wrdata over_range_waveforms.txt v(xdut.top) v(ready) v(code9) v(code8) v(code7)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc

.end
