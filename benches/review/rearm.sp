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
bpulse pulse_source 0 v = baseline + 0.5 * crrc(first_start) + 0.3 * crrc(second_start)
rsource pulse_source vin 300

xdut vin vref clk rst_n force code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0 ready peak busy vdd 0 sylvan_peak

.csparam supply = {vdd}
.save v(ready) v(peak) v(xdut.track) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 0.1n 1150n 0 0.5n

.control
set num_threads=1
run
let half = supply / 2
let code = (v(code9) * 512 + v(code8) * 256 + v(code7) * 128 + v(code6) * 64 + v(code5) * 32 + v(code4) * 16 + v(code3) * 8 + v(code2) * 4 + v(code1) * 2 + v(code0)) / supply

* read the flag as the switch closes after the first event
meas tran t_rearm when v(xdut.track)=$&half rise=2
let t_before = t_rearm - 0.5e-9
meas tran flag_before_rearm find v(peak) at=$&t_before

* read both codes
meas tran t_first when v(ready)=$&half rise=1
meas tran t_second when v(ready)=$&half rise=2
let t_read = t_first + 3e-9
meas tran first_code find code at=$&t_read
let t_read = t_second + 3e-9
meas tran second_code find code at=$&t_read
let second_ready_ns = (t_second - 760e-9) * 1e9
echo "flag_before_rearm_v = $&flag_before_rearm"
echo "first_code = $&first_code"
echo "second_code = $&second_code"
echo "second_ready_ns = $&second_ready_ns"
.endc

.end
