* Peak flag delay
* Holds bias, peak_holder, track_switch, cdac at the track code, the peak
* comparator and the preamp that loads the top plate. Pulses of 0.1, 0.3 and
* 0.5 V, 500 ns apart, with the logic's switch and park edges.

.func pulse_shape(t) {max(t, 0) / 50n * exp(1 - max(t, 0) / 50n)}

* supply, bias and reference
vdd vdd 0 {vdd}
xbias vdd 0 ib_holder ib_peak ib_trig ib_preamp bias
vrefsource vref_source 0 0.8
rref vref_source vref 10
vcmsource vcm_source 0 0.4
rvcm vcm_source vcm 5k
cvcm vcm 0 10p

* shaped input behind the shaper's 300 Ohm
bpulse pulse_source 0 v = 0.2 + 0.1 * pulse_shape(time - 100n)
+ + 0.3 * pulse_shape(time - 600n) + 0.5 * pulse_shape(time - 1100n)
rsource pulse_source vin 300

* switch opens 1.5 ns after vin crosses 0.25 V, park after the flag window
vtrack track_source 0 pwl(0 {vdd} 113.1n {vdd} 113.2n 0 410n 0 410.1n {vdd}
+ 604.8n {vdd} 604.9n 0 910n 0 910.1n {vdd} 1103.4n {vdd} 1103.5n 0
+ 1410n 0 1410.1n {vdd})
rtrack track_source track 100
vpark park_source 0 pwl(0 0 260n 0 260.1n {vdd} 410n {vdd} 410.1n 0
+ 760n 0 760.1n {vdd} 910n {vdd} 910.1n 0 1260n 0 1260.1n {vdd} 1410n {vdd}
+ 1410.1n 0)
rpark park_source park 100

* front end on the array
xholder vin hold hold park track ib_holder vdd 0 peak_holder
xswitch vin hold track vdd 0 track_switch
xdac hold 0 vref vref vref vref vref vref vref vref vref 0 cdac
xpeak vin hold track ib_peak peak vdd 0 peak_comparator
xpreamp hold vcm preamp_p preamp_n ib_preamp vdd 0 preamp
cpeak peak 0 5f

.csparam supply = {vdd}
.save v(vin) v(peak)
.tran 0.1n 1450n

.control
run
let half = supply / 2
let starts = vector(3)
let starts[0] = 100e-9
let starts[1] = 600e-9
let starts[2] = 1100e-9
let opens = vector(3)
let opens[0] = 113.2e-9
let opens[1] = 604.9e-9
let opens[2] = 1103.5e-9
let failed = 0

* delay from the input's true peak to the raw flag
* A flag that is already high as the switch opens counts as raised then.
let n = 0
while n lt 3
  let t0 = starts[n]
  let t_open = opens[n]
  let t_end = t0 + 200e-9
  let t_peak = -1
  meas tran t_peak max_at v(vin) from=$&t0 to=$&t_end
  let flag_at_open = -1
  meas tran flag_at_open find v(peak) at=$&t_open
  let t_flag = -1
  if flag_at_open gt half
    let t_flag = t_open
  else
    meas tran t_flag when v(peak)=$&half rise=1 td=$&t_open
  end
  if t_peak lt 0 or t_flag lt 0
    echo "event $&n: no peak or no flag"
    let failed = failed + 1
  else
    let delay_ns = (t_flag - t_peak) * 1e9
    echo "delay_ns = $&delay_ns"
  end
  let n = n + 1
end

if failed gt 0
  quit 1
end
.endc

.end
