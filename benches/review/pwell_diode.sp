* P-well diode on a floating node

* supply on the deep n-well
vsup vdd 0 {vdd}

* 50 mV step under every array
* Well currents and drift are judged from settled on, and the junction's
* charge from charge_start, just before the step, to settled.
.param step_start = 100n
.param step_end = 101n
.param charge_start = 99n
.param settled = 110n
.param stop_time = 400n
.param well_cap = 20f
vstep step 0 pwl(0 0 {step_start} 0 {step_end} 0.05)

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
clinear linear_well vdd {well_cap}

* arrays start at 0.45 V
.ic v(kit)=0.45 v(junction)=0.45 v(linear)=0.45
.csparam charge_start = {charge_start}
.csparam settled = {settled}
.csparam stop_time = {stop_time}
.csparam well_cap = {well_cap}
.save v(kit) v(junction) v(linear) i(vprobe1) i(vprobe2) i(vprobe3)
.tran 0.1n {stop_time}

.control
set num_threads=1
run

* write the table and waveforms for benches/post/pwell_diode.tcl
* The well currents are compared with a derivative of the node voltages, so
* the waveforms are written with every digit (wrdata keeps nine by default).
echo "charge_start $&charge_start" > pwell_diode_windows.txt
echo "settled $&settled" >> pwell_diode_windows.txt
echo "stop_time $&stop_time" >> pwell_diode_windows.txt
echo "well_cap $&well_cap" >> pwell_diode_windows.txt
set numdgt=17
set wr_singlescale
set wr_vecnames
wrdata pwell_diode_waveforms.txt v(kit) v(junction) v(linear) i(vprobe1) i(vprobe2)
+ i(vprobe3)
.endc

.end
