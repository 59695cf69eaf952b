* Over-range pulse

.include spice/sylvan_peak.spice

.include benches/stimuli.spice

* force held low
rforce force 0 50

* 0.6 V pulse, 0.1 V above the range, then a 0.1 V pulse
bpulse pulse_source 0 v = baseline + 0.6 * crrc(100n) + 0.1 * crrc(700n)
rsource pulse_source vin 300

xdut vin vref clk rst_n force code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0 ready peak busy vdd 0 sylvan_peak

.csparam supply = {vdd}
.save v(xdut.top) v(ready) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3)
+ v(code2) v(code1) v(code0)
.tran 0.1n 1100n 0 0.5n

.control
set num_threads=1
run
let half = supply / 2
let code = (v(code9) * 512 + v(code8) * 256 + v(code7) * 128 + v(code6) * 64 + v(code5) * 32 + v(code4) * 16 + v(code3) * 8 + v(code2) * 4 + v(code1) * 2 + v(code0)) / supply

* count the codes, read both and the top plate's highest level
let t_first = -1
meas tran t_first when v(ready)=$&half rise=1
let t_second = -1
meas tran t_second when v(ready)=$&half rise=2
let t_third = -1
meas tran t_third when v(ready)=$&half rise=3
if t_first lt 0 or t_second lt 0
  echo "late pulse: fewer than two codes"
  quit 1
end
let t_read = t_first + 3e-9
meas tran first_code find code at=$&t_read
let t_read = t_second + 3e-9
meas tran last_code find code at=$&t_read
let codes_out = 2 + (t_third gt 0)
echo "codes_out = $&codes_out"
echo "first_code = $&first_code"
echo "last_code = $&last_code"
meas tran top_max max v(xdut.top)
echo "top_plate_max_v = $&top_max"
let last_ready_ns = (t_second - 700e-9) * 1e9
echo "last_ready_ns = $&last_ready_ns"
.endc

.end
