* Comparator decision at 1 mV overdrive

.include spice/comparator.spice

* supply and bias
vsup vdd 0 {vdd}
xbias vdd 0 ib_holder ib_peak ib_trig ib bias

* common-mode reference behind its divider impedance
vref vcmsrc 0 0.4
rcm vcmsrc vcm 4k
ccm vcm 0 10p

* array top plate, one trial a clock period: 0.2 V, vcm + 1 mV, 0.7 V, vcm - 1 mV
vdac dac 0 pwl(0 0.2 16.667n 0.2 16.767n 0.401 33.333n 0.401 33.433n 0.7 50n 0.7 50.1n 0.399)
rdac dac top 100
cdac top 0 8p

* latch clock high in the second half of each period
vclk clksrc 0 pulse(0 {vdd} 8.333n 100p 100p 8.233n 16.667n)
rclk clksrc clk 200

xcmp top vcm clk outp outn ib vdd 0 comparator

* logic inputs
cloadp outp 0 5f
cloadn outn 0 5f

.control
set num_threads=1
save v(vdd) v(clk) v(outp) v(outn)
tran 5p 66n
let vh = v(vdd)[0]/2

* check the large-signal trials
meas tran outn_rail_low find v(outn) at=16n
meas tran outp_rail_high find v(outp) at=49.5n

* time the 1 mV trials from the latch clock edge
meas tran delay_up trig v(clk) val=$&vh rise=2 targ v(outp) val=$&vh rise=1 td=20n
meas tran delay_down trig v(clk) val=$&vh rise=4 targ v(outn) val=$&vh rise=1 td=53n
meas tran outp_up find v(outp) at=33n
meas tran outn_up find v(outn) at=33n
meas tran outp_down find v(outp) at=66n
meas tran outn_down find v(outn) at=66n

* fail a wrong sign with a huge figure
let decision_up = delay_up*1e9
let decision_down = delay_down*1e9
if (outp_up < vh) or (outn_up > vh) or (outn_rail_low < vh)
  let decision_up = 1e6
end
if (outn_down < vh) or (outp_down > vh) or (outp_rail_high < vh)
  let decision_down = 1e6
end
echo "decision_ns = $&decision_up"
echo "decision_ns = $&decision_down"
.endc

.end
