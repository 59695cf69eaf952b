* Converter with the routed logic's output delays

.include spice/sar_dac.spice
.include spice/comparator.spice

* Delays of the routed logic at the slow Liberty corner (ss, 1.60 V, 100 C,
* flow/report.tcl): the array code leaves up to 2.9 ns after the rising edge
* and the strobe 2.4 ns after the falling edge. The trigger's path to track
* and b5 is left as it is.
.param code_delay = 2.9n
.param strobe_delay = 2.4n

* Copy of the sylvan_peak subckt from spice/sylvan_peak.spice with digital
* delays on the array code and the strobe. The product netlist stays
* unchanged, so this copy must follow any edit to the original.
.subckt sylvan_peak_routed vin vref clk rst_n force code9 code8 code7 code6 code5 code4
+ code3 code2 code1 code0 ready peak busy vdd vss

* bias and reference
xbias vdd vss ib_holder ib_peak ib_trig ib_preamp bias
xreference vref vcm vtrig vss reference

* front end
* The holder's ready level follows track, so the OTA is parked whenever the
* switch is closed and released as it opens.
xswitch vin top track vdd vss track_switch
xholder vin top top park track ib_holder vdd vss peak_holder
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

* routed logic's output delays at the slow Liberty corner
alatch_delay latch_clk_d latch_clk_r strobe_delay
adac9_delay dac9_d dac9_r code_delay
adac8_delay dac8_d dac8_r code_delay
adac7_delay dac7_d dac7_r code_delay
adac6_delay dac6_d dac6_r code_delay
adac5_delay dac5_d dac5_r code_delay
adac4_delay dac4_d dac4_r code_delay
adac3_delay dac3_d dac3_r code_delay
adac2_delay dac2_d dac2_r code_delay
adac1_delay dac1_d dac1_r code_delay
adac0_delay dac0_d dac0_r code_delay
.model strobe_delay d_buffer rise_delay={strobe_delay} fall_delay={strobe_delay}
.model code_delay d_buffer rise_delay={code_delay} fall_delay={code_delay}

* logic outputs with real edges
abridge_out [latch_clk_r park_d track_d dac9_r dac8_r dac7_r dac6_r dac5_r dac4_r
+ dac3_r dac2_r dac1_r dac0_r code9_d code8_d code7_d code6_d code5_d code4_d
+ code3_d code2_d code1_d code0_d ready_d busy_d]
+ [latch_clk park track dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 ready busy]
+ sylvan_peak_drive
.model sylvan_peak_drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
.ends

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
+ code1 code0 ready peak busy vdd 0 sylvan_peak_routed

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
