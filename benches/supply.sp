* Supply current at 2 MS/s

.include spice/sylvan_peak.spice

* The logic runs in d_cosim and draws nothing here. Its share is OpenSTA's
* report_power on the routed netlist at tt with its parasitics, with the
* activity of a gate-level run of one 0.5 V event every 500 ns at 60 MHz
* (flow/power_tb.sv and flow/power.tcl, run by make power).
.include build/rtl/logic_power.spice

.include benches/stimuli.spice

* force held low
rforce force 0 50

* one 0.5 V event in a 500 ns period, after the holder has settled
bpulse pulse_source 0 v = baseline + 0.5 * crrc(400n)
rsource pulse_source vin 300

xdut vin vref clk rst_n force code9 code8 code7 code6 code5 code4 code3 code2
+ code1 code0 ready peak busy vdd 0 sylvan_peak

.csparam logic_ua = {logic_current_ua}
.save i(vdd) v(ready)
.tran 0.1n 900n 0 0.5n

.control
set num_threads=1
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
