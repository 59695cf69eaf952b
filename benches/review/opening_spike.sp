* Peak holder on the converter's sequence with the switch-opening spike on vin doubled

.include spice/sylvan_peak.spice
.include benches/stimuli.spice

* force, one event after the last pulse
* The forced event starts while the 0.5 V pulse's tail is still falling, so
* the flat pedestal is read on a moving input.
.param force_time = 2900n
.param force_width = 25n
vforce force_source 0 pwl(0 0 {force_time} 0 {force_time + edge_time} {vdd}
+ {force_time + force_width} {vdd} {force_time + force_width + edge_time} 0)
rforce force_source force 50

* pulses of 0.1, 0.3, 0.2, 0.4 and 0.5 V behind 300 Ohm
bpulse pulse_source 0 v = baseline + 0.1 * crrc(400n) + 0.3 * crrc(900n)
+ + 0.2 * crrc(1400n) + 0.4 * crrc(1900n) + 0.5 * crrc(2400n)
rsource pulse_source vin 300

* More charge on vin at each switch edge: a device 1.5 times the switch's
* width with drain and source both on vin, its gate driven by a copy of the
* switch's own gate. At tt the dip on vin as the switch opens goes from -56
* to -77 mV without it to -120 to -139 mV with it, about twice.
bgate spike_gate 0 v = v(xdut.xswitch.gate)
xspike vin spike_gate vin 0 sky130_fd_pr__nfet_01v8 L=0.15 W=15 nf=2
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

.save v(pulse_source) v(vin) v(xdut.top) v(peak) v(xdut.park) v(xdut.track)
+ v(xdut.dac5) v(xdut.xholder.stop)
.tran 0.1n 3150n 0 0.5n

.control
set num_threads=1
run

* write the waveforms for benches/post/opening_spike.tcl
set wr_singlescale
set wr_vecnames
wrdata holder_waveforms.txt v(pulse_source) v(vin) v(xdut.top) v(peak)
+ v(xdut.park) v(xdut.track) v(xdut.dac5) v(xdut.xholder.stop)
.endc

.end
