* Comparator offset and input noise

.include spice/comparator.spice

* supply, reference and bias
vdd vdd 0 {vdd}
vrefsource vref 0 0.8
xbias vdd 0 ib_holder ib_peak ib_trig ib_preamp bias
xreference vref vcm vtrig 0 reference

* top plate at vcm plus a difference, latch in reset
vdifference top vcm dc 0 ac 1
vlatch latch_clk 0 0
xcomparator top vcm latch_clk decision decision_n ib_preamp vdd 0 comparator

.control
* find the difference that balances the preamp
dc vdifference -20m 20m 0.05m
let balance = v(xcomparator.prep) - v(xcomparator.pren)
meas dc trip when balance=0 cross=1
meas dc above find balance at=1m
meas dc below find balance at=-1m
let gain = (above - below) / 2m
set preamp_gain = "$&gain"
echo "trip_v = $&trip" > comparator.txt
echo "gain = $&gain" >> comparator.txt

* integrate the preamp's output noise and refer it to the input
* The input-referred density grows without bound above the preamp's pole, so
* the output total (rms, ngspice's default units) is divided by the
* low-frequency gain instead.
noise v(xcomparator.prep, xcomparator.pren) vdifference dec 20 1k 10g
setplot noise2
let noise_rms = onoise_total / abs($preamp_gain)
echo "noise_v = $&noise_rms" >> comparator.txt
.endc

.end
