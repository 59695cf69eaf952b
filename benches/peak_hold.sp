* peak holder transient
* Holds bias, peak_holder, track_switch and cdac (track code: b9 at vss, b8 to b0
* at vref), with the peak comparator and the preamp loading hold.
* Five CR-RC pulses in the order 0.1, 0.3, 0.2, 0.4, 0.5 V, 500 ns apart.

.func pulse_shape(t) { max(t, 0) / 50n * exp(1 - max(t, 0) / 50n) }

vsup vdd 0 {vdd}
xbias vdd 0 ib ib_peak ib_trig ib_preamp bias
vcmsource vcm_source 0 0.4
rvcm vcm_source vcm 5k
cvcm vcm 0 10p
vref_src vref_ideal 0 0.8
rref vref_ideal vref 10

* shaped input behind 300 Ohm
bpulse src 0 v = 0.2 +
+ 0.1 * pulse_shape(time - 300n) +
+ 0.3 * pulse_shape(time - 800n) +
+ 0.2 * pulse_shape(time - 1300n) +
+ 0.4 * pulse_shape(time - 1800n) +
+ 0.5 * pulse_shape(time - 2300n)
rsrc src vin 300

* sequencer edges as the logic drives them
vtrack track_ideal 0 pwl (
+ 0n {vdd} 313.1n {vdd} 313.2n 0 610n 0 610.1n {vdd} 804.77n {vdd}
+ 804.87n 0 1110n 0 1110.1n {vdd} 1306.59n {vdd} 1306.69n 0 1610n 0
+ 1610.1n {vdd} 1803.91n {vdd} 1804.01n 0 2110n 0 2110.1n {vdd} 2303.41n {vdd}
+ 2303.51n 0 2610n 0 2610.1n {vdd} )
rtrack track_ideal track 100
vpark park_ideal 0 pwl (
+ 0n 0 423n 0 423.1n {vdd} 610n {vdd} 610.1n 0 923n 0
+ 923.1n {vdd} 1110n {vdd} 1110.1n 0 1423n 0 1423.1n {vdd} 1610n {vdd}
+ 1610.1n 0 1923n 0 1923.1n {vdd} 2110n {vdd} 2110.1n 0 2423n 0
+ 2423.1n {vdd} 2610n {vdd} 2610.1n 0 )
rpark park_ideal park 100

* ready is the same net as track
xhold vin hold hold park track ib vdd 0 peak_holder
xswitch vin hold track vdd 0 track_switch
xdac hold 0 vref vref vref vref vref vref vref vref vref 0 cdac
xpeak vin hold ib_peak peak vdd 0 peak_comparator
xpreamp hold vcm preamp_p preamp_n ib_preamp vdd 0 preamp
cpeak peak 0 5f

.control
set num_threads=1
save v(vin) v(hold)
tran 0.1n 2800n 0 0.5n
let failed = 0
let differences = vector(5)

* measure each event
let peak_in = -1
let held = -1
meas tran peak_in max v(vin) from=300n to=420n
meas tran held find v(hold) at=430n
if peak_in < 0 | held < 0
  let failed = 1
end
let differences[0] = held - peak_in
echo "amplitude 0.1 V: input peak $&peak_in V, held $&held V"

let peak_in = -1
let held = -1
meas tran peak_in max v(vin) from=800n to=920n
meas tran held find v(hold) at=930n
if peak_in < 0 | held < 0
  let failed = 1
end
let differences[1] = held - peak_in
echo "amplitude 0.3 V: input peak $&peak_in V, held $&held V"

let peak_in = -1
let held = -1
meas tran peak_in max v(vin) from=1300n to=1420n
meas tran held find v(hold) at=1430n
if peak_in < 0 | held < 0
  let failed = 1
end
let differences[2] = held - peak_in
echo "amplitude 0.2 V: input peak $&peak_in V, held $&held V"

let peak_in = -1
let held = -1
meas tran peak_in max v(vin) from=1800n to=1920n
meas tran held find v(hold) at=1930n
if peak_in < 0 | held < 0
  let failed = 1
end
let differences[3] = held - peak_in
echo "amplitude 0.4 V: input peak $&peak_in V, held $&held V"

let peak_in = -1
let held = -1
meas tran peak_in max v(vin) from=2300n to=2420n
meas tran held find v(hold) at=2430n
if peak_in < 0 | held < 0
  let failed = 1
end
let differences[4] = held - peak_in
echo "amplitude 0.5 V: input peak $&peak_in V, held $&held V"

* remove the constant pedestal
let pedestal = mean(differences)
let errors = 1000 * (differences - pedestal)
let pedestal_mv = 1000 * pedestal
let overshoot_mv = 1000 * vecmax(differences)
let error_0 = errors[0]
echo "error_mv = $&error_0"
let error_1 = errors[1]
echo "error_mv = $&error_1"
let error_2 = errors[2]
echo "error_mv = $&error_2"
let error_3 = errors[3]
echo "error_mv = $&error_3"
let error_4 = errors[4]
echo "error_mv = $&error_4"
echo "pedestal_mv = $&pedestal_mv"
echo "overshoot_mv = $&overshoot_mv"

* fail the run on a lost measure
if failed > 0
  echo "error_mv = 999"
  echo "peak_hold: a measurement failed"
end
.endc
.end
