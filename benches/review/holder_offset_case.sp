* Converter with a forced holder offset

.include spice/sar_dac.spice
.include spice/comparator.spice

.include benches/stimuli.spice

* holder offset, set to 0 with --at holder_offset=0
.param holder_offset = -4.5m

* Copy of the sylvan_peak subckt from spice/sylvan_peak.spice with a source in
* series with the holder's vin input. The product netlist stays unchanged, so
* this copy must follow any edit to the original.
.subckt sylvan_peak_offset vin vref clk rst_n force code9 code8 code7 code6 code5
+ code4 code3 code2 code1 code0 ready peak busy vdd vss

* bias and reference
xbias vdd vss ib_holder ib_peak ib_trig ib_preamp bias
xreference vref vcm vtrig vss reference

* front end with the offset source
xswitch vin top track vdd vss track_switch
voffset holder_in vin dc {holder_offset}
xholder holder_in top top park track ib_holder vdd vss peak_holder
xpeak vin top track ib_peak peak vdd vss peak_comparator
xtrigger vin vtrig ib_trig trig vdd vss trigger_comparator

* array and comparator
xdac top dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vref vdd vss sar_dac
xcomparator top vcm latch_clk decision decision_n ib_preamp vdd vss comparator

* wire loads
xwires top vin vcm vtrig track park latch_clk trig peak decision
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vdd vss wires_top

* logic inputs
abridge_in [clk rst_n trig peak force decision]
+ [clk_d rst_n_d trig_d peak_d force_d decision_d] sylvan_peak_sense
.model sylvan_peak_sense adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p

* SAR logic, compiled by make
alogic [clk_d rst_n_d trig_d peak_d force_d decision_d]
+ [latch_clk_d park_d track_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d
+ dac2_d dac1_d dac0_d code9_d code8_d code7_d code6_d code5_d code4_d code3_d
+ code2_d code1_d code0_d ready_d busy_d] sylvan_peak_logic
.model sylvan_peak_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/rtl/sar_logic.vvp"]

* logic outputs with real edges
abridge_out [latch_clk_d park_d track_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d
+ dac3_d dac2_d dac1_d dac0_d code9_d code8_d code7_d code6_d code5_d code4_d
+ code3_d code2_d code1_d code0_d ready_d busy_d]
+ [latch_clk park track dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ready busy]
+ sylvan_peak_drive
.model sylvan_peak_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
.ends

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

* shaped pulses behind 300 Ohm, as in the convert bench
bpulse pulse_source 0 v = baseline + height1 * crrc(start1) + height2 * crrc(start2)
+ + height4 * crrc(start4)
rsource pulse_source vin 300

xdut vin vref clk rst_n force code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0 ready peak busy vdd 0 sylvan_peak_offset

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
.csparam offset_set = {holder_offset}
.csparam start1 = {start1}
.csparam start2 = {start2}
.csparam force_time = {force_time}
.csparam start4 = {start4}
.csparam height1 = {height1}
.csparam height2 = {height2}
.csparam height4 = {height4}
.save v(vin) v(ready) v(xdut.track) v(xdut.top) v(xdut.dac5) v(code9) v(code8)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 0.1n 2300n 0 0.5n

.control
set num_threads=1
run

* write the event table and waveforms for benches/post/holder_offset_case.tcl
echo "supply $&supply" > convert_events.txt
echo "offset $&offset_set" >> convert_events.txt
echo "event $&start1 $&height1" >> convert_events.txt
echo "event $&start2 $&height2" >> convert_events.txt
echo "event $&force_time 0" >> convert_events.txt
echo "event $&start4 $&height4" >> convert_events.txt
set wr_singlescale
set wr_vecnames
wrdata convert_waveforms.txt v(vin) v(ready) v(xdut.track) v(xdut.top) v(xdut.dac5)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2)
+ v(code1) v(code0)
.endc

.end
