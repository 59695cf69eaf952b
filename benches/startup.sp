* Bias start-up with fast and slow supply ramps

* ramp one copy in 10 ns
* Its settling counts from the start of the ramp at t = 0.
vfast vdd_fast 0 pwl(0 0 10n {vdd})
vfastload load_fast 0 pwl(0 0 10n {vdd})
xfast vdd_fast 0 holder_fast peak_fast trig_fast preamp_fast bias
vsensefast load_fast sense_fast 0
xloadfast0 holder_fast holder_fast sense_fast load_fast sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadfast1 peak_fast peak_fast load_fast load_fast sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadfast2 trig_fast trig_fast load_fast load_fast sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadfast3 preamp_fast preamp_fast load_fast load_fast sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ramp the other copy over 100 us
* Its settling counts from the supply reaching its final value at 100 us.
vslow vdd_slow 0 pwl(0 0 100u {vdd})
vslowload load_slow 0 pwl(0 0 100u {vdd})
xslow vdd_slow 0 holder_slow peak_slow trig_slow preamp_slow bias
vsenseslow load_slow sense_slow 0
xloadslow0 holder_slow holder_slow sense_slow load_slow sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadslow1 peak_slow peak_slow load_slow load_slow sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadslow2 trig_slow trig_slow load_slow load_slow sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xloadslow3 preamp_slow preamp_slow load_slow load_slow sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.save i(vsensefast) i(vsenseslow) i(vfast) i(vslow) v(holder_fast) v(holder_slow)
.tran 2n 130u

.control
set num_threads=1
run
let failed = 0

* read final currents
meas tran ifast avg i(vsensefast) from=125u to=130u
meas tran islow avg i(vsenseslow) from=125u to=130u
meas tran iownfast avg i(vfast) from=125u to=130u
let ifast_ua = ifast*1e6
let islow_ua = islow*1e6
let iown_ua = -iownfast*1e6
echo "startup: ib_holder final $&ifast_ua uA (fast ramp), $&islow_ua uA (slow ramp), bias own current $&iown_ua uA"

* time the fast ramp
let settle = 999
if ifast > 2.5e-6 & ifast < 10e-6
  let vlow = 0.95*ifast
  let vhigh = 1.05*ifast
  let tlow = -1
  let thigh = -1
  meas tran tlow when i(vsensefast)=$&vlow cross=last
  meas tran thigh when i(vsensefast)=$&vhigh cross=last
  if tlow < 0
    echo "fast ramp: ib_holder never reached 95 % of its final value"
  else
    let tlast = tlow
    if thigh > tlow
      let tlast = thigh
    end
    let settle = tlast*1e6
  end
else
  echo "fast ramp: bias did not start"
end
echo "settle_us = $&settle"

* time the slow ramp
let settle = 999
if islow > 2.5e-6 & islow < 10e-6
  let vlow = 0.95*islow
  let vhigh = 1.05*islow
  let tlow = -1
  let thigh = -1
  meas tran tlow when i(vsenseslow)=$&vlow cross=last
  meas tran thigh when i(vsenseslow)=$&vhigh cross=last
  if tlow < 0
    echo "slow ramp: ib_holder never reached 95 % of its final value"
  else
    let tlast = tlow
    if thigh > tlow
      let tlast = thigh
    end
    let settle = (tlast - 100e-6)*1e6
    if settle < 0
      let settle = 0
    end
  end
else
  echo "slow ramp: bias did not start"
end
echo "settle_us = $&settle"
* report
echo "ib_holder_ua = $&ifast_ua"
echo "bias_current_ua = $&iown_ua"
.endc
.end
