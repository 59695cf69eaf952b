* Sylvan-Peak converter

* sar_dac brings the wire-load file with it
.include spice/sar_dac.spice
.include spice/comparator.spice

.subckt sylvan_peak vin vref clk rst_n force code9 code8 code7 code6 code5 code4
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
