* peak holder transient

.func pulse_shape(t) { max(t, 0) / 50n * exp(1 - max(t, 0) / 50n) }
.include spice/wires.spice

* supplies, bias and references
vsup vdd 0 {vdd}
xbias vdd 0 ib ib_peak ib_trig ib_preamp bias
vcmsource vcm_source 0 0.4
rvcm vcm_source vcm 5k
cvcm vcm 0 10p
vref_src vref_ideal 0 0.8
rref vref_ideal vref 10

* shaped input behind 300 Ohm, pulses 0.1, 0.3, 0.2, 0.4 and 0.5 V, then a flat event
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
+ 2303.51n 0 2610n 0 2610.1n {vdd} 2813n {vdd} 2813.1n 0 3060n 0 3060.1n {vdd} )
rtrack track_ideal track 100
vpark park_ideal 0 pwl (
+ 0n 0 423n 0 423.1n {vdd} 610n {vdd} 610.1n 0 923n 0
+ 923.1n {vdd} 1110n {vdd} 1110.1n 0 1423n 0 1423.1n {vdd} 1610n {vdd}
+ 1610.1n 0 1923n 0 1923.1n {vdd} 2110n {vdd} 2110.1n 0 2423n 0
+ 2423.1n {vdd} 2610n {vdd} 2610.1n 0 2863n 0 2863.1n {vdd} 3060n {vdd} 3060.1n 0 )
rpark park_ideal park 100

* b5 group drops to vss one cycle after the switch opens and returns as park rises
vb5 b5_ideal 0 pwl (
+ 0n 0.8 328.2n 0.8 328.3n 0 423n 0 423.1n 0.8
+ 819.87n 0.8 819.97n 0 923n 0 923.1n 0.8
+ 1321.69n 0.8 1321.79n 0 1423n 0 1423.1n 0.8
+ 1819.01n 0.8 1819.11n 0 1923n 0 1923.1n 0.8
+ 2318.51n 0.8 2318.61n 0 2423n 0 2423.1n 0.8
+ 2828.1n 0.8 2828.2n 0 2863n 0 2863.1n 0.8 )
rb5 b5_ideal b5 50

* holder, switch and array at the track code, ready tied to track
xhold vin hold hold park track ib vdd 0 peak_holder
xswitch vin hold track vdd 0 track_switch
xdac hold 0 vref vref vref b5 vref vref vref vref vref 0 cdac

* loads on hold and estimated wires
xpeak vin hold track ib_peak peak vdd 0 peak_comparator
xpreamp hold vcm preamp_p preamp_n ib_preamp vdd 0 preamp
cpeak peak 0 5f
xwires hold vin vcm 0 track park 0 0 peak 0 0 0 0 0 b5 0 0 0 0 0 0 wires_top

.control
set num_threads=1
save v(vin) v(hold) v(xhold.anode) v(vdd) v(xswitch.gate) v(xswitch.gate_ctl) v(xswitch.boot_top) v(xswitch.boot_bot)
tran 0.1n 3150n 0 0.5n
let failed = 0
let differences = vector(5)

* nominal top-plate step of the b5 group, taken out of every held value
let b5_step = 0.8 * 32 / 1024

* measure each pulse after park rises
let index = 0
foreach start 300 800 1300 1800 2300
  let t_from = $start * 1n
  let t_to = ($start + 120) * 1n
  let t_held = ($start + 130) * 1n
  let t_park = ($start + 124) * 1n
  let t_reset = ($start + 309) * 1n
  let peak_in = -1
  let held = -1
  let anode_low = -1
  meas tran peak_in max v(vin) from=$&t_from to=$&t_to
  meas tran held find v(hold) at=$&t_held
  meas tran anode_low min v(xhold.anode) from=$&t_park to=$&t_reset
  if peak_in < 0 | held < 0 | anode_low < 0
    let failed = 1
  end
  let differences[index] = held - b5_step - peak_in
  let anode_drop_mv = 1000 * (held - anode_low)
  echo "event at $start ns: input peak $&peak_in V, held $&held V"
  echo "park_anode_drop_mv = $&anode_drop_mv"
  let index = index + 1
end

* flat event at 0.2 V, switch open for 50 ns before park
let flat_in = -1
let flat_held = -1
meas tran flat_in find v(vin) at=2870n
meas tran flat_held find v(hold) at=2870n
if flat_in < 0 | flat_held < 0
  let failed = 1
end
let flat_offset_mv = 1000 * (flat_held - b5_step - flat_in)
echo "flat event: input $&flat_in V, held $&flat_held V"

* check bootstrap gate-oxide stress
let stress_on = vecmax(abs(v(xswitch.boot_top) - v(xswitch.gate_ctl)))
let stress_on_ctl = vecmax(abs(v(xswitch.gate) - v(xswitch.gate_ctl)))
let stress_charge = vecmax(abs(v(xswitch.gate) - v(vdd)))
let stress_bottom = vecmax(abs(v(xswitch.gate) - v(xswitch.boot_bot)))
let switch_oxide_v = stress_on
if stress_on_ctl > switch_oxide_v
  let switch_oxide_v = stress_on_ctl
end
if stress_charge > switch_oxide_v
  let switch_oxide_v = stress_charge
end
if stress_bottom > switch_oxide_v
  let switch_oxide_v = stress_bottom
end

* remove the constant pedestal
let pedestal = mean(differences)
let errors = 1000 * (differences - pedestal)
let pedestal_mv = 1000 * pedestal
let overshoot_mv = 1000 * vecmax(differences)
let index = 0
while index < 5
  let error = errors[index]
  echo "error_mv = $&error"
  let index = index + 1
end
echo "pedestal_mv = $&pedestal_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "flat_offset_mv = $&flat_offset_mv"
echo "switch_oxide_v = $&switch_oxide_v"

* fail the run on a lost measure
if failed > 0
  echo "error_mv = 999"
  echo "peak_hold: a measurement failed"
end
.endc
.end
