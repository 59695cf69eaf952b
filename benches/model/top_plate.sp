* Top-plate capacitance outside the array

.include spice/comparator.spice
.include spice/wires.spice

* supply, reference and bias
vdd vdd 0 {vdd}
vrefsource vref 0 0.8
xbias vdd 0 ib_holder ib_peak ib_trig ib_preamp bias
xreference vref vcm vtrig 0 reference

* conversion state: switch open, holder parked, latch in reset
vin vin 0 0.2
vtrack track 0 0
vpark park 0 {vdd}
vlatch latch_clk 0 0

* front end and comparator on the top plate
xswitch vin top track vdd 0 track_switch
xholder vin top top park track ib_holder vdd 0 peak_holder
xpeak vin top track ib_peak peak vdd 0 peak_comparator
xtrigger vin vtrig ib_trig trig vdd 0 trigger_comparator
xcomparator top vcm latch_clk decision decision_n ib_preamp vdd 0 comparator
xwires top vin vcm vtrig track park latch_clk trig peak decision
+ 0 0 0 0 0 0 0 0 0 0 vdd 0 wires_top

* top plate near vcm, with a small signal
vtop top 0 dc 0.4 ac 1

.control
ac lin 1 1meg 1meg
let fixed_cap = abs(imag(i(vtop))) / (2 * pi * 1e6)
print fixed_cap > top_plate.txt
.endc

.end
