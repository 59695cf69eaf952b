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

* force
.param force_time = 1400n
.param force_width = 25n
vforce force_source 0 pwl(0 0 {force_time} 0 {force_time + edge_time} {vdd}
+ {force_time + force_width} {vdd} {force_time + force_width + edge_time} 0)
rforce force_source force 50

* shaped pulses behind 300 Ohm, as in the convert bench
bpulse pulse_source 0 v = baseline + 0.3 * crrc(400n) + 0.5 * crrc(900n) + 0.1 * crrc(1900n)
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
.save v(vin) v(ready) v(xdut.track) v(xdut.top) v(xdut.dac5) v(code9) v(code8)
+ v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 0.1n 2300n 0 0.5n

.control
set num_threads=1
let offset_mv = offset_set * 1e3
echo "running the four events with $&offset_mv mV in series with the holder input"
run
echo "transient done"

* event starts and nominal amplitudes, 0.3, 0.5, forced zero, 0.1 V
let starts = vector(4)
let starts[0] = 400e-9
let starts[1] = 900e-9
let starts[2] = 1400e-9
let starts[3] = 1900e-9
let amplitudes = vector(4)
let amplitudes[0] = 0.3
let amplitudes[1] = 0.5
let amplitudes[2] = 0
let amplitudes[3] = 0.1
let codes = vector(4)
let half = supply / 2
let lsb = 0.8 / 1024
let code = (v(code9) * 512 + v(code8) * 256 + v(code7) * 128 + v(code6) * 64 + v(code5) * 32 + v(code4) * 16 + v(code3) * 8 + v(code2) * 4 + v(code1) * 2 + v(code0)) / supply
let difference = v(xdut.top) - v(vin)

* read each code 3 ns after ready rises
let n = 0
while n lt 4
  let t0 = starts[n]
  let t_ready = -1
  meas tran t_ready when v(ready)=$&half rise=1 td=$&t0
  if t_ready lt 0
    echo "event $&n: no code"
    quit 1
  end
  let t_code = t_ready + 3e-9
  let code_value = -1
  meas tran code_value find code at=$&t_code
  let codes[n] = code_value
  echo "event $&n: code $&code_value"
  let n = n + 1
end

* switch injection on the forced event
* The b5 group drops as the switch opens, so top minus vin just after the
* opening holds both. The group's own step is read where it is restored at the
* start of the search, with the switch open and the holder parked, and is
* added back.
let t_force = starts[2] - 5e-9
let t_open = -1
meas tran t_open when v(xdut.track)=$&half fall=1 td=$&t_force
let t_restore = -1
meas tran t_restore when v(xdut.dac5)=$&half rise=1 td=$&t_open
if t_open lt 0 or t_restore lt t_open
  echo "forced event: no switch opening or no b5 restore"
  quit 1
end
let t_step_before = t_restore - 0.5e-9
let t_step_after = t_restore + 3e-9
meas tran top_before_restore find v(xdut.top) at=$&t_step_before
meas tran top_after_restore find v(xdut.top) at=$&t_step_after
let step_mv = (top_after_restore - top_before_restore) * 1e3

* top minus vin over the first nanoseconds after the opening
foreach delay 0.5 1 2 3 5
  let t_read = t_open + $delay * 1e-9
  meas tran after_open find difference at=$&t_read
  let after_mv = after_open * 1e3
  echo "top minus vin $delay ns after the opening: $&after_mv mV"
end
let t_read = t_open + 2e-9
meas tran after_open find difference at=$&t_read
let injection_mv = after_open * 1e3 + step_mv
echo "b5 step at the restore: $&step_mv mV"
echo "injection_mv = $&injection_mv"

* code and gain errors against the nominal amplitudes
let zero_code = codes[2]
let full_span = codes[1] - zero_code
let error_300 = (codes[0] - zero_code) - full_span * 0.3 / 0.5
let error_100 = (codes[3] - zero_code) - full_span * 0.1 / 0.5
let gain_error = (full_span * lsb / 0.5 - 1) * 100
let code_300 = codes[0]
let code_500 = codes[1]
let code_zero = codes[2]
let code_100 = codes[3]
echo "code_300 = $&code_300"
echo "code_500 = $&code_500"
echo "code_zero = $&code_zero"
echo "code_100 = $&code_100"
echo "code_error_lsb = $&error_300"
echo "code_error_lsb = $&error_100"
echo "gain_error_pct = $&gain_error"
.endc

.end
