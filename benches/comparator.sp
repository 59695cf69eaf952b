* Comparator decision at 1 mV overdrive

.include spice/comparator.spice

* supply and bias
vsup vdd 0 {vdd}
xbias vdd 0 ib_holder ib_peak ib_trig ib bias

* common-mode reference behind its divider impedance
.param vcm_level = 0.4
vref vcmsrc 0 {vcm_level}
rcm vcmsrc vcm 4k
ccm vcm 0 10p

* array top plate, one trial a clock period: 0.2 V, vcm + overdrive, 0.7 V, vcm - overdrive
.param overdrive = 1m
.param period = 16.667n
.param step = 0.1n
vdac dac 0 pwl(0 0.2 {period} 0.2 {period + step} {vcm_level + overdrive}
+ {2 * period} {vcm_level + overdrive} {2 * period + step} 0.7
+ {3 * period} 0.7 {3 * period + step} {vcm_level - overdrive})
rdac dac top 100
cdac top 0 8p

* latch clock high in the second half of each period
.param edge = 100p
vclk clksrc 0 pulse(0 {vdd} {period / 2} {edge} {edge} {period / 2 - edge} {period})
rclk clksrc clk 200

xcmp top vcm clk outp outn ib vdd 0 comparator

* logic inputs
cloadp outp 0 5f
cloadn outn 0 5f

* trials: strobe and read times, and the output that must win
.csparam supply = {vdd}
.csparam strobe1 = {period / 2}
.csparam strobe2 = {1.5 * period}
.csparam strobe3 = {2.5 * period}
.csparam strobe4 = {3.5 * period}
.csparam read1 = {period - 0.5n}
.csparam read2 = {2 * period - 0.5n}
.csparam read3 = {3 * period - 0.5n}
.csparam read4 = {4 * period - 0.5n}
.save v(clk) v(outp) v(outn)
.tran 5p {4 * period}

.control
run

* write the trial table and waveforms for benches/post/comparator.tcl
echo "supply $&supply" > comparator_trials.txt
echo "trial $&strobe1 $&read1 0 0" >> comparator_trials.txt
echo "trial $&strobe2 $&read2 1 1" >> comparator_trials.txt
echo "trial $&strobe3 $&read3 1 0" >> comparator_trials.txt
echo "trial $&strobe4 $&read4 0 1" >> comparator_trials.txt
set wr_singlescale
set wr_vecnames
wrdata comparator_waveforms.txt v(clk) v(outp) v(outn)
.endc

.end
