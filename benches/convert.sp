* Whole converter, four events at 2 MS/s

.include spice/sylvan_peak.spice

* supply and reference
vdd vdd 0 {vdd}
vrefsource vref_source 0 0.8
rref vref_source vref 10

* 60 MHz clock, reset and force
vclock clock_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 8.133n 16.6667n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 50n 0 50.2n {vdd})
rreset reset_source rst_n 50
vforce force_source 0 pwl(0 0 1100n 0 1100.2n {vdd} 1125n {vdd} 1125.2n 0)
rforce force_source force 50

* shaped pulses, CR-RC with tau = 50 ns on a 0.2 V baseline, behind 300 Ohm
.param tau = 50n
.func crrc(t0) {max(time - t0, 0) / tau * exp(1 - max(time - t0, 0) / tau)}
bpulse pulse_source 0 v = 0.2 + 0.3 * crrc(100n) + 0.5 * crrc(600n) + 0.1 * crrc(1600n)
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
.tran 0.1n 2000n

.control
run

* event starts, in bench order 0.3, 0.5, forced zero, 0.1 V
let starts = vector(4)
let starts[0] = 100e-9
let starts[1] = 600e-9
let starts[2] = 1100e-9
let starts[3] = 1600e-9
let codes = vector(4)
let peaks = vector(4)
let done = vector(4)
let top_min = 10
let top_max = -10
let half = supply / 2
let lsb = 0.8 / 1024
let code = (v(code9) * 512 + v(code8) * 256 + v(code7) * 128 + v(code6) * 64 + v(code5) * 32 + v(code4) * 16 + v(code3) * 8 + v(code2) * 4 + v(code1) * 2 + v(code0)) / supply
let failed = 0

* measure each event
let n = 0
while n < 4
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

  let peak_value = -1
  if t_ready gt t0
    meas tran peak_value max v(vin) from=$&t0 to=$&t_ready
  end

  if t_trigger lt 0 or t_ready lt 0 or peak_value lt 0 or track_at_reset lt 0
    echo "event $&n: a measure failed"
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
    let peaks[n] = peak_value
    let settled = abs(top_at_reset - vin_at_reset) le (lsb / 2)
    let in_time = (t_ready lt t_reset) and (track_at_reset gt half)
    let plausible = abs(code_value - peak_value / lsb) lt 51
    let done[n] = settled and in_time and plausible
    echo "event $&n: code $&code_value, peak $&peak_value V, ready at $&t_ready s, reset error $&top_at_reset - $&vin_at_reset V"
  end
  let n = n + 1
end

* figures
if failed gt 0
  echo "converted = 0"
  quit 1
end
let converted = mean(done) * length(done)
let zero_code = codes[2]
let full_span = codes[1] - zero_code
let full_input = peaks[1] - peaks[2]
let error_300 = (codes[0] - zero_code) - full_span * (peaks[0] - peaks[2]) / full_input
let error_100 = (codes[3] - zero_code) - full_span * (peaks[3] - peaks[2]) / full_input
let gain_error = (full_span * lsb / full_input - 1) * 100
echo "converted = $&converted"
echo "code_error_lsb = $&error_300"
echo "code_error_lsb = $&error_100"
echo "gain_error_pct = $&gain_error"
echo "top_plate_min_v = $&top_min"
echo "top_plate_max_v = $&top_max"
.endc

.end
