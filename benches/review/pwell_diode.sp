* P-well diode on a floating node

* supply on the deep n-well
vsup vdd 0 {vdd}

* 50 mV step under every array
vstep step 0 pwl(0 0 100n 0 101n 0.05)

* kit diode with its area-scaled series resistance, 6 x 8 um well
carray1 kit step 8p
vprobe1 kit kit_well 0
xkit kit_well vdd sky130_fd_pr__model__parasitic__diode_pw2dn area=48 perim=28

* same junction with no series resistance
* The multipliers follow the corner's p-well capacitance, so both diodes have the same junction.
.param sky130_fd_pr__model__parasitic__diode_pw2dn__ajunction_mult = {sw_pw_dnw_cj / 0.00038945}
.param sky130_fd_pr__model__parasitic__diode_pw2dn__pjunction_mult = {sw_func_pw_dnw_cj}
carray2 junction step 8p
vprobe2 junction junction_well 0
djunction junction_well vdd sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=48 pj=28

* linear stand-in
carray3 linear step 8p
vprobe3 linear linear_well 0
clinear linear_well vdd 20f

* arrays start at 0.45 V
.ic v(kit)=0.45 v(junction)=0.45 v(linear)=0.45
.save v(kit) v(junction) v(linear) i(vprobe1) i(vprobe2) i(vprobe3)
.tran 0.1n 400n

.control
set num_threads=1
run

* well current beyond 20 fF times the node slope, after the step
let kit_error = abs(i(vprobe1) - 20f * deriv(v(kit)))
let junction_error = abs(i(vprobe2) - 20f * deriv(v(junction)))
let linear_error = abs(i(vprobe3) - 20f * deriv(v(linear)))
meas tran kit_worst max kit_error from=110n to=400n
meas tran junction_worst max junction_error from=110n to=400n
meas tran linear_worst max linear_error from=110n to=400n
let kit_current_ua = kit_worst * 1e6
let junction_current_ua = junction_worst * 1e6
let linear_current_ua = linear_worst * 1e6
print kit_current_ua junction_current_ua linear_current_ua

* drift of each node after the step
meas tran kit_high max v(kit) from=110n to=400n
meas tran kit_low min v(kit) from=110n to=400n
meas tran junction_high max v(junction) from=110n to=400n
meas tran junction_low min v(junction) from=110n to=400n
meas tran linear_high max v(linear) from=110n to=400n
meas tran linear_low min v(linear) from=110n to=400n
let kit_drift_mv = (kit_high - kit_low) * 1e3
let junction_drift_mv = (junction_high - junction_low) * 1e3
let linear_drift_mv = (linear_high - linear_low) * 1e3
print kit_drift_mv junction_drift_mv linear_drift_mv

* junction capacitance from the charge it took on the step
meas tran junction_charge integ i(vprobe2) from=99n to=110n
meas tran junction_step pp v(junction) from=99n to=110n
let junction_ff = junction_charge / junction_step * 1e15
print junction_ff
.endc

.end
