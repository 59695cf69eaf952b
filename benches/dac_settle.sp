* SAR DAC settling and reference droop

* drive supply and reference
vsup vdd 0 {vdd}
vrefsrc vref_src 0 0.8
rrefsrc vref_src vref 10

* place the DAC and reference
.include spice/sar_dac.spice
xdac top dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vref vdd 0 sar_dac
xref vref vcm vtrig 0 reference

* load the top plate
* The 1 TOhm leak only sets the 0.45 V start of the floating top plate. It moves it by less than 1 uV over the run.
ctop top 0 15f
rleak top top_dc 1e12
vtop top_dc 0 0.45

* drive the code inputs behind 100 Ohm
* Each code edge comes 1.5 ns after its 60 MHz clock edge (10 ns + k x 16.667 ns), the logic's clock-to-code budget, and settling counts from the clock edge.
.param tclk=16.667n tlog=1.5n tr=100p
.param e1='10n+tlog' e2='e1+tclk' e3='e2+tclk' e4='e3+tclk' e5='e4+tclk'
vd9 s9 0 pwl(0 0 'e1' 0 'e1+tr' {vdd})
vd8 s8 0 pwl(0 {vdd} 'e1' {vdd} 'e1+tr' 0)
vd7 s7 0 pwl(0 {vdd} 'e2' {vdd} 'e2+tr' 0 'e3' 0 'e3+tr' {vdd})
vd6 s6 0 pwl(0 {vdd} 'e3' {vdd} 'e3+tr' 0)
vd5 s5 0 pwl(0 {vdd} 'e4' {vdd} 'e4+tr' 0)
vd4 s4 0 pwl(0 {vdd} 'e5' {vdd} 'e5+tr' 0)
rd9 s9 dac9 100
rd8 s8 dac8 100
rd7 s7 dac7 100
rd6 s6 dac6 100
rd5 s5 dac5 100
rd4 s4 dac4 100
vd3 s3 0 {vdd}
vd2 s2 0 {vdd}
vd1 s1 0 {vdd}
vd0 s0 0 {vdd}
rd3 s3 dac3 100
rd2 s2 dac2 100
rd1 s1 dac1 100
rd0 s0 dac0 100

.save v(top) v(vref) v(vcm) v(vtrig) i(vrefsrc) i(vsup) v(xdac.b9) v(xdac.b8)
.tran 10p 95n

.control
set num_threads=1
run
let failed = 0
let lsb = 0.8/1024
let tolerance = lsb/4
let tclk = 16.667e-9
let worst = 0

* measure each step against its value before the next edge
let k = 1
while k <= 5
  let tedge = 10e-9 + (k - 1)*tclk
  let tend = tedge + tclk - 0.2e-9
  let tbefore = tedge - 0.2e-9
  meas tran vstart find v(top) at=$&tbefore
  meas tran vfinal find v(top) at=$&tend
  let vhigh = vfinal + tolerance
  let vlow = vfinal - tolerance
  let thigh = 0
  let tlow = 0
  meas tran thigh when v(top)=$&vhigh cross=last from=$&tedge to=$&tend
  meas tran tlow when v(top)=$&vlow cross=last from=$&tedge to=$&tend
  if thigh = 0 & tlow = 0
    echo "step $&k: top plate never crossed the settling band"
    let failed = 1
  end
  let tlast = thigh
  if tlow > thigh
    let tlast = tlow
  end
  let settle = (tlast - tedge)*1e9
  let step_lsb = (vfinal - vstart)/lsb
  echo "step $&k: moved $&step_lsb LSB, settled in $&settle ns"
  if settle > worst
    let worst = settle
  end
  let k = k + 1
end

* check the major carry
meas tran vcarry0 find v(top) at=9.8e-9
meas tran vcarry1 find v(top) at=26.4e-9
let carry_lsb = (vcarry1 - vcarry0)/lsb
if carry_lsb < 240 | carry_lsb > 260
  echo "major carry moved the top plate $&carry_lsb LSB, expected about 256"
  let failed = 1
end

* time the drivers on the major carry
* The delay runs from the code edge's midpoint to the bottom plate's midpoint, 0.4 V.
let tcode = 10e-9 + 1.5e-9 + 50e-12
let tlimit = tcode + 5e-9
let trise = 0
let tfall = 0
meas tran trise when v(xdac.b9)=0.4 rise=1 from=$&tcode to=$&tlimit
meas tran tfall when v(xdac.b8)=0.4 fall=1 from=$&tcode to=$&tlimit
if trise = 0 | tfall = 0
  echo "major carry: a bottom plate did not switch"
  let failed = 1
end
let delay_rise = (trise - tcode)*1e9
let delay_fall = (tfall - tcode)*1e9
echo "major carry: b9 rose in $&delay_rise ns, b8 fell in $&delay_fall ns"

* measure reference droop and levels
meas tran vref0 find v(vref) at=9.8e-9
meas tran vrefmin min v(vref) from=10e-9 to=95e-9
meas tran vcm0 find v(vcm) at=9.8e-9
meas tran vtrig0 find v(vtrig) at=9.8e-9
meas tran iref0 find i(vrefsrc) at=9.8e-9
let iref_ua = -iref0*1e6
* estimate driver current
* The supply charge of these five steps is doubled for a ten-step conversion at 2 MS/s.
meas tran qdrivers integ i(vsup) from=10e-9 to=93e-9
let driver_ua = -qdrivers*2*2e6*1e6
meas tran topmin min v(top)
meas tran topmax max v(top)
let droop = (vref0 - vrefmin)*1e3

* report
if failed = 1
  let worst = 999
end
echo "settle_ns = $&worst"
echo "vref_droop_mv = $&droop"
echo "driver_delay_ns = $&delay_rise"
echo "driver_delay_ns = $&delay_fall"
echo "vcm_v = $&vcm0"
echo "vtrig_v = $&vtrig0"
echo "reference_current_ua = $&iref_ua"
echo "driver_current_ua = $&driver_ua"
echo "top_plate_min_v = $&topmin"
echo "top_plate_max_v = $&topmax"
.endc
.end
