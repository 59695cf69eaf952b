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
.param ts3 = 3300n
.param ts4 = 4000n
.param te3 = 3750n
.param te4 = 4450n
.param ramp_start = 1000n
.param ramp_top = 1500n
.param guard_time = 5n

* supply and bias
vsup vdd 0 {vdd}
vsuppk vddpk 0 {vdd}
xbias vdd 0 ib_holder ib1 ib2 ib_preamp bias

* trigger level behind its divider impedance
vtrigsrc trigsrc 0 0.25
rtrig trigsrc vtrig 4k
ctrig vtrig 0 10p

* pulse node with a 0.1 V and a 0.5 V pulse, slow ramps for the trigger, two static ramps, then two
* ramps after storage at the 0.2 V baseline, one lifted to 0.7 V first
vbase base 0 pwl(0 0.2 {ramp_start} 0.2 1010n 0.22 {ramp_top} 0.28 2000n 0.22 2050n 0.3 {ts1} 0.3 {te1} 0.285 2550n 0.7 {ts2} 0.7 {te2} 0.685 3050n 0.685
+ 3100n 0.2 3350n 0.2 3400n 0.7 3450n 0.7 {te3} 0.685 3800n 0.2 4150n 0.2 {te4} 0.185 4500n 0.185)
bpulse pulsesrc base v = (time > t1 ? 0.1*((time-t1)/tau)*exp(1-(time-t1)/tau) : 0) + (time > t2 ? 0.5*((time-t2)/tau)*exp(1-(time-t2)/tau) : 0)
rsource pulsesrc vin 300

* top plate follows vin while tracking and holds the peak while track is low
vhbase hbase 0 pwl(0 0.2 {ramp_start} 0.2 1010n 0.22 {ramp_top} 0.28 2000n 0.22 2050n 0.3 {te1} 0.3 {te1+1n} 0.285 2550n 0.7 {te2} 0.7 {te2+1n} 0.685 3050n 0.685
+ 3100n 0.2 3350n 0.2 3400n 0.7 {te3} 0.7 {te3+1n} 0.685 3800n 0.2 {te4} 0.2 {te4+1n} 0.185 4500n 0.185)
bhold holdsrc hbase v = (time > t1 ? 0.1*(min(time-t1,(time < tr1 ? tau : 1))/tau)*exp(1-min(time-t1,(time < tr1 ? tau : 1))/tau) : 0) + (time > t2 ? 0.5*(min(time-t2,(time < tr2 ? tau : 1))/tau)*exp(1-min(time-t2,(time < tr2 ? tau : 1))/tau) : 0)
rhold holdsrc hold 100
chold hold 0 8p
vhsense hold holdpk 0

* track falls 1.5 ns after vin passes 0.25 V and rises 300 ns after the pulse start
vtracksrc tracksrc 0 pwl(0 {vdd} {tf1} {vdd} {tf1+0.1n} 0 {tr1} 0 {tr1+0.1n} {vdd} {tf2} {vdd} {tf2+0.1n} 0 {tr2} 0 {tr2+0.1n} {vdd}
+ {ts1} {vdd} {ts1+0.1n} 0 {te1} 0 {te1+0.1n} {vdd} {ts2} {vdd} {ts2+0.1n} 0 {te2} 0 {te2+0.1n} {vdd}
+ {ts3} {vdd} {ts3+0.1n} 0 {te3} 0 {te3+0.1n} {vdd} {ts4} {vdd} {ts4+0.1n} 0 {te4} 0 {te4+0.1n} {vdd})
rtrack tracksrc track 200
ctrack track 0 5f

* guard windows cover track high and 5 ns around each track edge
vguard guard 0 pwl(0 1 {tf1+guard_time} 1 {tf1+guard_time+10p} 0 {tr1-guard_time} 0 {tr1-guard_time+10p} 1
+ {tf2+guard_time} 1 {tf2+guard_time+10p} 0 {tr2-guard_time} 0 {tr2-guard_time+10p} 1
+ {ts1+guard_time} 1 {ts1+guard_time+10p} 0 {te1-guard_time} 0 {te1-guard_time+10p} 1
+ {ts2+guard_time} 1 {ts2+guard_time+10p} 0 {te2-guard_time} 0 {te2-guard_time+10p} 1
+ {ts3+guard_time} 1 {ts3+guard_time+10p} 0 {te3-guard_time} 0 {te3-guard_time+10p} 1
+ {ts4+guard_time} 1 {ts4+guard_time+10p} 0 {te4-guard_time} 0 {te4-guard_time+10p} 1)
rguard guard 0 1meg

xpeak vin holdpk track ib1 peak vddpk 0 peak_comparator
xtrig vin vtrig ib2 trig vdd 0 trigger_comparator

* logic inputs
cpeak peak 0 5f
ctrg trig 0 5f

* differences for the measures
bheld held 0 v = v(hold) - v(vin)
babove above 0 v = v(vin) - v(vtrig)

* edges for the post script
.csparam t1 = {t1}
.csparam t2 = {t2}
.csparam tf1 = {tf1}
.csparam tf2 = {tf2}
.csparam tr1 = {tr1}
.csparam tr2 = {tr2}
.csparam ts1 = {ts1}
.csparam ts2 = {ts2}
.csparam te1 = {te1}
.csparam te2 = {te2}
.csparam ts3 = {ts3}
.csparam ts4 = {ts4}
.csparam te3 = {te3}
.csparam te4 = {te4}
.csparam ramp_start = {ramp_start}
.csparam ramp_top = {ramp_top}
.csparam guard_time = {guard_time}

.control
set num_threads=1
save v(vdd) v(peak) v(trig) v(held) v(above) v(guard) i(vsuppk) i(vhsense)
tran 50p 4500n 0 0.2n

* write the edges and waveforms for benches/post/peak_comparator_check.tcl
echo "pulse $&t1 $&tf1 $&tr1" > peak_comparator_edges.txt
echo "pulse $&t2 $&tf2 $&tr2" >> peak_comparator_edges.txt
echo "static $&ts1 $&te1" >> peak_comparator_edges.txt
echo "static $&ts2 $&te2" >> peak_comparator_edges.txt
echo "lifted $&ts3 $&te3" >> peak_comparator_edges.txt
echo "baseline $&ts4 $&te4" >> peak_comparator_edges.txt
echo "ramp $&ramp_start $&ramp_top" >> peak_comparator_edges.txt
echo "guard $&guard_time" >> peak_comparator_edges.txt
set wr_singlescale
set wr_vecnames
wrdata peak_comparator_waveforms.txt v(vdd) v(peak) v(trig) v(held) v(above) v(guard)
+ i(vsuppk) i(vhsense)
.endc

.end
