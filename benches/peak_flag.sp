* Peak flag on the converter's sequence

.include spice/sylvan_peak.spice
.include benches/stimuli.spice

* force held low
rforce force 0 50

* pulses of 0.1, 0.3 and 0.5 V behind 300 Ohm
bpulse pulse_source 0 v = baseline + 0.1 * crrc(400n) + 0.3 * crrc(900n)
+ + 0.5 * crrc(1400n)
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

.save v(pulse_source) v(vin) v(xdut.top) v(peak) v(xdut.park) v(xdut.track)
+ v(xdut.dac5) v(xdut.xholder.stop)
.tran 0.1n 1600n 0 0.5n

.control
set num_threads=1
run

* write the waveforms for benches/post/peak_flag.tcl
set wr_singlescale
set wr_vecnames
wrdata holder_waveforms.txt v(pulse_source) v(vin) v(xdut.top) v(peak)
+ v(xdut.park) v(xdut.track) v(xdut.dac5) v(xdut.xholder.stop)
.endc

.end
