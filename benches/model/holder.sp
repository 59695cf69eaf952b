* Peak holder on the converter's sequence, for the model

.include spice/sylvan_peak.spice
.include benches/stimuli.spice

* events: 0.15, 0.25 and 0.45 V and forced
* The pulses lie between the convert bench's amplitudes, so the model's
* pedestal curve is fitted on other pulses than those it is judged on.
.param start1 = 400n
.param start2 = 900n
.param start3 = 1400n
.param force_time = 1900n
.param height1 = 0.15
.param height2 = 0.25
.param height3 = 0.45

* force
.param force_width = 25n
vforce force_source 0 pwl(0 0 {force_time} 0 {force_time + edge_time} {vdd}
+ {force_time + force_width} {vdd} {force_time + force_width + edge_time} 0)
rforce force_source force 50

* shaped pulses behind 300 Ohm
bpulse pulse_source 0 v = baseline + height1 * crrc(start1) + height2 * crrc(start2)
+ + height3 * crrc(start3)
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
.csparam start3 = {start3}
.csparam force_time = {force_time}
.csparam height1 = {height1}
.csparam height2 = {height2}
.csparam height3 = {height3}
.save v(pulse_source) v(vin) v(xdut.top) v(peak) v(xdut.park) v(xdut.track)
+ v(xdut.dac5) v(xdut.xholder.stop)
.tran 0.1n 2200n 0 0.5n

.control
run

* write the event table and waveforms for benches/model/model.tcl
echo "supply $&supply" > holder_events.txt
echo "event $&start1 $&height1" >> holder_events.txt
echo "event $&start2 $&height2" >> holder_events.txt
echo "event $&start3 $&height3" >> holder_events.txt
echo "event $&force_time 0" >> holder_events.txt
set wr_singlescale
set wr_vecnames
wrdata holder_waveforms.txt v(pulse_source) v(vin) v(xdut.top) v(peak)
+ v(xdut.park) v(xdut.track) v(xdut.dac5) v(xdut.xholder.stop)
.endc

.end
