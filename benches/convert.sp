* Whole converter, four events at 2 MS/s

.include spice/sylvan_peak.spice

.include benches/stimuli.spice

* events in bench order: 0.3 V, 0.5 V, forced zero and 0.1 V
.param start1 = 400n
.param start2 = 900n
.param force_time = 1400n
.param start4 = 1900n
.param height1 = 0.3
.param height2 = 0.5
.param height4 = 0.1

* force
.param force_width = 25n
vforce force_source 0 pwl(0 0 {force_time} 0 {force_time + edge_time} {vdd}
+ {force_time + force_width} {vdd} {force_time + force_width + edge_time} 0)
rforce force_source force 50

* shaped pulses behind 300 Ohm
* The first event waits 350 ns after reset, so the holder's ready loop has
* settled from the operating point.
bpulse pulse_source 0 v = baseline + height1 * crrc(start1) + height2 * crrc(start2)
+ + height4 * crrc(start4)
rsource pulse_source vin 300

xdut vin vref clk rst_n force code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0 ready peak busy vdd 0 sylvan_peak

* standard-cell input loads on the digital outputs
cload_ready ready 0 5f
cload_peak peak 0 5f
cload_busy busy 0 5f
cload9 code9 0 5f
cload8 code8 0 5f
cload7 code7 0 5f
cload6 code6 0 5f
cload5 code5 0 5f
cload4 code4 0 5f
cload3 code3 0 5f
cload2 code2 0 5f
cload1 code1 0 5f
cload0 code0 0 5f

.csparam supply = {vdd}
.csparam start1 = {start1}
.csparam start2 = {start2}
.csparam force_time = {force_time}
.csparam start4 = {start4}
.csparam height1 = {height1}
.csparam height2 = {height2}
.csparam height4 = {height4}
.save v(vin) v(ready) v(xdut.track) v(xdut.top) v(code9) v(code8) v(code7)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(xdut.xholder.anode)
.tran 0.1n 2300n 0 0.5n

.control
set num_threads=1
run

* write the event table and waveforms for benches/post/convert.tcl
echo "supply $&supply" > convert_events.txt
echo "event $&start1 $&height1" >> convert_events.txt
echo "event $&start2 $&height2" >> convert_events.txt
echo "event $&force_time 0" >> convert_events.txt
echo "event $&start4 $&height4" >> convert_events.txt
set wr_singlescale
set wr_vecnames
wrdata convert_waveforms.txt v(vin) v(ready) v(xdut.track) v(xdut.top)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0) v(xdut.xholder.anode)
.endc

.end
