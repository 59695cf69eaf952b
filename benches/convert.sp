* Whole converter, four events at 2 MS/s

.include spice/sylvan_peak.spice

.include benches/stimuli.spice

* force
.param force_time = 1400n
.param force_width = 25n
vforce force_source 0 pwl(0 0 {force_time} 0 {force_time + edge_time} {vdd}
+ {force_time + force_width} {vdd} {force_time + force_width + edge_time} 0)
rforce force_source force 50

* shaped pulses behind 300 Ohm
* The first event waits 350 ns after reset, so the holder's ready loop has
* settled from the operating point.
bpulse pulse_source 0 v = baseline + 0.3 * crrc(400n) + 0.5 * crrc(900n) + 0.1 * crrc(1900n)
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
.save v(vin) v(ready) v(xdut.track) v(xdut.top) v(code9) v(code8) v(code7)
+ v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.tran 0.1n 2300n 0 0.5n

.control
set num_threads=1
run

* event starts and nominal amplitudes, in bench order 0.3, 0.5, forced zero, 0.1 V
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
let in_time = vector(4)
let top_min = 10
let top_max = -10
let half = supply / 2
let lsb = 0.8 / 1024
let code = (v(code9) * 512 + v(code8) * 256 + v(code7) * 128 + v(code6) * 64 + v(code5) * 32 + v(code4) * 16 + v(code3) * 8 + v(code2) * 4 + v(code1) * 2 + v(code0)) / supply
let failed = 0

* measure each event
* The code is read 3 ns after ready rises. The event counts as in time when
* the code comes before t0 + 340 ns and, at that time, the switch is closed
* and the top plate is back within 1/2 LSB of vin.
let n = 0
while n lt 4
  let t0 = starts[n]
  let t_reset = t0 + 340e-9
  let t_open = t0 - 5e-9

  let t_trigger = -1
  meas tran t_trigger when v(xdut.track)=$&half fall=1 td=$&t_open
  let t_ready = -1
  meas tran t_ready when v(ready)=$&half rise=1 td=$&t0
  let track_at_reset = -1
  meas tran track_at_reset find v(xdut.track) at=$&t_reset
  let top_at_reset = -1
  meas tran top_at_reset find v(xdut.top) at=$&t_reset
  let vin_at_reset = -1
  meas tran vin_at_reset find v(vin) at=$&t_reset

  if t_trigger lt 0 or t_ready lt 0 or track_at_reset lt 0 or top_at_reset lt 0
    echo "event $&n: no trigger, no code or no reset"
    let failed = failed + 1
  else
    let t_code = t_ready + 3e-9
    let code_value = -1
    meas tran code_value find code at=$&t_code
    let t_closed = -1
    meas tran t_closed when v(xdut.track)=$&half rise=1 td=$&t_trigger
    if t_closed lt 0
      let t_closed = t_reset
    end
    let low = 10
    let high = -10
    meas tran low min v(xdut.top) from=$&t_trigger to=$&t_closed
    meas tran high max v(xdut.top) from=$&t_trigger to=$&t_closed
    if low lt top_min
      let top_min = low
    end
    if high gt top_max
      let top_max = high
    end
    let codes[n] = code_value
    let settled = abs(top_at_reset - vin_at_reset) le (lsb / 2)
    let in_time[n] = (t_ready lt t_reset) and (track_at_reset gt half) and settled
    let ready_ns = (t_ready - t0) * 1e9
    let reset_error_mv = (top_at_reset - vin_at_reset) * 1e3
    echo "event $&n: code $&code_value, ready $&ready_ns ns after the start, top plate minus vin $&reset_error_mv mV at t0 + 340 ns"
  end
  let n = n + 1
end

if failed gt 0
  echo "converted = 0"
  quit 1
end

* count converted events
* A pulse's code must lie above the zero code by its amplitude within 51 LSB
* (5 % of full scale), and the zero code must lie below the 0.1 V code.
let zero_code = codes[2]
let converted = 0
let n = 0
while n lt 4
  let expected = amplitudes[n] / lsb
  let found = codes[n] - zero_code
  let plausible = abs(found - expected) lt 51
  if n eq 2
    let plausible = (zero_code gt 0) and (zero_code lt codes[3])
  end
  let converted = converted + (plausible and in_time[n])
  let n = n + 1
end

* code and gain errors against the nominal amplitudes
let full_span = codes[1] - zero_code
let error_300 = (codes[0] - zero_code) - full_span * 0.3 / 0.5
let error_100 = (codes[3] - zero_code) - full_span * 0.1 / 0.5
let gain_error = (full_span * lsb / 0.5 - 1) * 100
echo "converted = $&converted"
echo "code_error_lsb = $&error_300"
echo "code_error_lsb = $&error_100"
echo "gain_error_pct = $&gain_error"
echo "top_plate_min_v = $&top_min"
echo "top_plate_max_v = $&top_max"
.endc

.end
