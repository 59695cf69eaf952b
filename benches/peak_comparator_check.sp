* Peak and trigger comparators on CR-RC pulses

* event times
.param t1 = 100n
.param t2 = 600n
.param tau = 50n
.param tf1 = {t1 + 13.1n}
.param tf2 = {t2 + 3.4n}
.param tr1 = {t1 + 300n}
.param tr2 = {t2 + 300n}
.param ts1 = 2200n
.param ts2 = 2700n
.param te1 = 2500n
.param te2 = 3000n

* supply and bias
vsup vdd 0 {vdd}
vsuppk vddpk 0 {vdd}
xbias vdd 0 ib_holder ib1 ib2 ib_preamp bias

* trigger level behind its divider impedance
vtrigsrc trigsrc 0 0.25
rtrig trigsrc vtrig 4k
ctrig vtrig 0 10p

* pulse node with a 0.1 V and a 0.5 V pulse, slow ramps for the trigger, then two static ramps
vbase base 0 pwl(0 0.2 1000n 0.2 1010n 0.22 1500n 0.28 2000n 0.22 2050n 0.3 {ts1} 0.3 {te1} 0.285 2550n 0.7 {ts2} 0.7 {te2} 0.685 3050n 0.685)
bpulse pulsesrc base v = (time > t1 ? 0.1*((time-t1)/tau)*exp(1-(time-t1)/tau) : 0) + (time > t2 ? 0.5*((time-t2)/tau)*exp(1-(time-t2)/tau) : 0)
rsource pulsesrc vin 300

* top plate follows vin while tracking and holds the peak while track is low
vhbase hbase 0 pwl(0 0.2 1000n 0.2 1010n 0.22 1500n 0.28 2000n 0.22 2050n 0.3 {te1} 0.3 {te1+1n} 0.285 2550n 0.7 {te2} 0.7 {te2+1n} 0.685 3050n 0.685)
bhold holdsrc hbase v = (time > t1 ? 0.1*(min(time-t1,(time < tr1 ? tau : 1))/tau)*exp(1-min(time-t1,(time < tr1 ? tau : 1))/tau) : 0) + (time > t2 ? 0.5*(min(time-t2,(time < tr2 ? tau : 1))/tau)*exp(1-min(time-t2,(time < tr2 ? tau : 1))/tau) : 0)
rhold holdsrc hold 100
chold hold 0 8p
vhsense hold holdpk 0

* track falls 1.5 ns after vin passes 0.25 V and rises 300 ns after the pulse start
vtracksrc tracksrc 0 pwl(0 {vdd} {tf1} {vdd} {tf1+0.1n} 0 {tr1} 0 {tr1+0.1n} {vdd} {tf2} {vdd} {tf2+0.1n} 0 {tr2} 0 {tr2+0.1n} {vdd}
+ {ts1} {vdd} {ts1+0.1n} 0 {te1} 0 {te1+0.1n} {vdd} {ts2} {vdd} {ts2+0.1n} 0 {te2} 0 {te2+0.1n} {vdd})
rtrack tracksrc track 200
ctrack track 0 5f

* guard windows cover track high and 5 ns around each track edge
vguard guard 0 pwl(0 1 {tf1+5n} 1 {tf1+5.01n} 0 {tr1-5n} 0 {tr1-4.99n} 1 {tf2+5n} 1 {tf2+5.01n} 0 {tr2-5n} 0 {tr2-4.99n} 1
+ {ts1+5n} 1 {ts1+5.01n} 0 {te1-5n} 0 {te1-4.99n} 1 {ts2+5n} 1 {ts2+5.01n} 0 {te2-5n} 0 {te2-4.99n} 1)
rguard guard 0 1meg

xpeak vin holdpk track ib1 peak vddpk 0 peak_comparator
xtrig vin vtrig ib2 trig vdd 0 trigger_comparator

* logic inputs
cpeak peak 0 5f
ctrg trig 0 5f

* differences for the measures
bheld held 0 v = v(hold) - v(vin)
babove above 0 v = v(vin) - v(vtrig)

.control
set num_threads=1
save v(vdd) v(peak) v(trig) v(held) v(above) v(guard) i(vsuppk) i(vhsense)
tran 50p 3050n 0 0.2n
let vh = v(vdd)[0]/2
let failed = 0

* static threshold on the slow ramps at 0.3 V and 0.7 V
let peak_static_small = -1
let peak_static_large = -1
meas tran peak_static_small when v(peak)=$&vh rise=1 td=2210n
meas tran peak_static_large when v(peak)=$&vh rise=1 td=2710n
if (peak_static_small < 0) | (peak_static_large < 0)
  echo "static flag missing"
  let failed = 1
  let peak_static_small = 2490n
  let peak_static_large = 2990n
end
meas tran static_small find v(held) at=$&peak_static_small
meas tran static_large find v(held) at=$&peak_static_large
let static_small_mv = static_small*1e3
let static_large_mv = static_large*1e3
echo "static_threshold_mv = $&static_small_mv"
echo "static_threshold_mv = $&static_large_mv"

* flag on the two pulse tails
let peak_small = -1
let peak_large = -1
let cross_small = -1
let cross_large = -1
meas tran peak_small when v(peak)=$&vh rise=1 td=120n
meas tran peak_large when v(peak)=$&vh rise=1 td=610n
meas tran cross_small when v(held)=$&static_small rise=1 td=120n
meas tran cross_large when v(held)=$&static_large rise=1 td=610n
if (peak_small < 0) | (peak_large < 0) | (cross_small < 0) | (cross_large < 0)
  echo "pulse flag missing"
  let failed = 1
  let peak_small = 390n
  let peak_large = 890n
end
meas tran held_small find v(held) at=$&peak_small
meas tran held_large find v(held) at=$&peak_large
let threshold_small = held_small*1e3
let threshold_large = held_large*1e3
let delay_small = (peak_small-cross_small)*1e9
let delay_large = (peak_large-cross_large)*1e9
echo "threshold_mv = $&threshold_small"
echo "threshold_mv = $&threshold_large"
echo "flag_delay_ns = $&delay_small"
echo "flag_delay_ns = $&delay_large"

* count flag edges inside the guard windows
let high = v(peak) gt $&vh
let last = length(high) - 1
let before = last - 1
let rising = (high[1,$&last] - high[0,$&before]) gt 0.5
let guarded = v(guard)[1,$&last] gt 0.5
let false_count = mean(rising * guarded) * length(rising)
let flag_count = mean(rising) * length(rising)
echo "flag edges in total: $&flag_count"
echo "false_flags = $&false_count"

* charge into hold on the flat track edges
meas tran charge_small integ i(vhsense) from=2199n to=2210n
meas tran charge_large integ i(vhsense) from=2699n to=2710n
let charge_small_fc = -charge_small*1e15
let charge_large_fc = -charge_large*1e15
echo "hold_charge_fc = $&charge_small_fc"
echo "hold_charge_fc = $&charge_large_fc"

* comparator supply current, bias input included
meas tran peak_supply avg i(vsuppk) from=0 to=3050n
let peak_supply_ua = -peak_supply*1e6
echo "peak_supply_ua = $&peak_supply_ua"

* trigger on the two leading edges
meas tran rise_small when v(above)=0 rise=1
meas tran trig_small when v(trig)=$&vh rise=1
meas tran rise_large when v(above)=0 rise=1 td=550n
meas tran trig_large when v(trig)=$&vh rise=1 td=550n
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

if failed > 0
  echo "false_flags = 99"
end
.endc

.end
