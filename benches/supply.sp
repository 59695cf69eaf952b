* Supply current at 2 MS/s

.include spice/sylvan_peak.spice

* The logic runs in d_cosim and draws nothing here. Its share is OpenSTA's
* report_power on the synthesised netlist at 60 MHz with default input
* activity, written by make; the routed flow's figure will replace it.
.include build/rtl/logic_power.spice

* supply and reference
vdd vdd 0 {vdd}
vrefsource vref_source 0 0.8
rref vref_source vref 10

* clock, reset, no force
vclock clock_source 0 pulse(0 {vdd} 5n 0.2n 0.2n 8.133n 16.6667n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 50n 0 50.2n {vdd})
rreset reset_source rst_n 50
rforce force 0 50

* one 0.5 V event in a 500 ns period, after the holder has settled
.param tau = 50n
.func crrc(t0) {max(time - t0, 0) / tau * exp(1 - max(time - t0, 0) / tau)}
bpulse pulse_source 0 v = 0.2 + 0.5 * crrc(400n)
rsource pulse_source vin 300

xdut vin vref clk rst_n force code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0 ready peak busy vdd 0 sylvan_peak

.csparam logic_ua = {logic_current_ua}
.save i(vdd) v(ready)
.tran 0.1n 900n

.control
run

* average over the event period
let vdd_current = 1
meas tran vdd_current avg i(vdd) from=400n to=900n
let analog_ua = -vdd_current * 1e6
let conversions = -1
meas tran conversions when v(ready)=0.9 rise=1 td=400n
if analog_ua lt 0 or conversions lt 0
  echo "supply: no conversion or no current figure"
  quit 1
end
let current_ua = analog_ua + logic_ua
echo "analog_current_ua = $&analog_ua"
echo "logic_current_ua = $&logic_ua"
echo "current_ua = $&current_ua"
.endc

.end
