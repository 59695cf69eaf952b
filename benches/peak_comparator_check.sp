* Peak and trigger comparators on CR-RC pulses

* supply and bias
vsup vdd 0 {vdd}
xbias vdd 0 ib_holder ib1 ib2 ib_preamp bias

* trigger level behind its divider impedance
vtrigsrc trigsrc 0 0.25
rtrig trigsrc vtrig 4k
ctrig vtrig 0 10p

* pulse node: 0.1 V pulse at 20 ns, 0.5 V pulse at 520 ns, then slow ramps
vbase base 0 pwl(0 0.2 1000n 0.2 1010n 0.22 1500n 0.28 2000n 0.22 2010n 0.315 3000n 0.255 3010n 0.715 4000n 0.655)
bpulse pulsesrc base v = ((time > 20e-9) && (time < 480e-9)) ? 0.1*((time-20e-9)/50e-9)*exp(1-(time-20e-9)/50e-9) : (((time > 520e-9) && (time < 980e-9)) ? 0.5*((time-520e-9)/50e-9)*exp(1-(time-520e-9)/50e-9) : 0)
rsource pulsesrc vin 300

* top plate held at the pulse peak, then set for the static ramps
vhbase hbase 0 pwl(0 0.2 2000n 0.2 2010n 0.3 3000n 0.3 3010n 0.7)
bhold holdsrc hbase v = ((time > 20e-9) && (time < 480e-9)) ? 0.1*(min(time-20e-9,50e-9)/50e-9)*exp(1-min(time-20e-9,50e-9)/50e-9) : (((time > 520e-9) && (time < 980e-9)) ? 0.5*(min(time-520e-9,50e-9)/50e-9)*exp(1-min(time-520e-9,50e-9)/50e-9) : 0)
rhold holdsrc hold 100
chold hold 0 8p

xpeak vin hold ib1 peak vdd 0 peak_comparator
xtrig vin vtrig ib2 trig vdd 0 trigger_comparator

* logic inputs
cpeak peak 0 5f
ctrg trig 0 5f

* differences for the measures
bheld held 0 v = v(hold) - v(vin)
babove above 0 v = v(vin) - v(vtrig)

.control
set num_threads=1
save v(vdd) v(peak) v(trig) v(held) v(above)
tran 50p 4000n 0 0.2n
let vh = v(vdd)[0]/2

* static threshold on the slow ramps at both pulse peaks
meas tran peak_static_small when v(peak)=$&vh rise=1 td=2020n
meas tran static_small find v(held) at=$&peak_static_small
meas tran peak_static_large when v(peak)=$&vh rise=1 td=3020n
meas tran static_large find v(held) at=$&peak_static_large
let static_small_mv = static_small*1e3
let static_large_mv = static_large*1e3
echo "static_threshold_mv = $&static_small_mv"
echo "static_threshold_mv = $&static_large_mv"

* flag on the two pulse tails
meas tran peak_small when v(peak)=$&vh rise=1 td=70n
meas tran held_small find v(held) at=$&peak_small
meas tran cross_small when v(held)=$&static_small rise=1 td=70n
meas tran peak_large when v(peak)=$&vh rise=1 td=570n
meas tran held_large find v(held) at=$&peak_large
meas tran cross_large when v(held)=$&static_large rise=1 td=570n
let threshold_small = held_small*1e3
let threshold_large = held_large*1e3
let delay_small = (peak_small-cross_small)*1e9
let delay_large = (peak_large-cross_large)*1e9
echo "threshold_mv = $&threshold_small"
echo "threshold_mv = $&threshold_large"
echo "flag_delay_ns = $&delay_small"
echo "flag_delay_ns = $&delay_large"

* trigger on the two leading edges
meas tran rise_small when v(above)=0 rise=1
meas tran trig_small when v(trig)=$&vh rise=1
meas tran rise_large when v(above)=0 rise=1 td=500n
meas tran trig_large when v(trig)=$&vh rise=1 td=500n
let trig_small_ns = (trig_small-rise_small)*1e9
let trig_large_ns = (trig_large-rise_large)*1e9
echo "trig_delay_ns = $&trig_small_ns"
echo "trig_delay_ns = $&trig_large_ns"

* trigger hysteresis on the slow ramp
meas tran trig_up when v(trig)=$&vh rise=1 td=1000n
meas tran trig_down when v(trig)=$&vh fall=1 td=1500n
meas tran above_up find v(above) at=$&trig_up
meas tran above_down find v(above) at=$&trig_down
let hysteresis_mv = (above_up-above_down)*1e3
echo "trig_hysteresis_mv = $&hysteresis_mv"
.endc

.end
