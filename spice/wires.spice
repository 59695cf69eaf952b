* Estimated wire loads

* Capacitance to vss of each routed net, at about 0.1 fF/um of met1 to met3
* route with its neighbours. The lengths are floorplan estimates: array about
* 110 x 110 um, front end and comparator on its left edge, logic below.
* These are parasitic estimates, not design capacitors.

.subckt wires_top top vin vcm vtrig track park latch_clk trig peak decision
+ dac9 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 vdd vss

* top-plate strap over each unit's own bottom plate, plus taps to the front end
ctop top vss 20f

* pass device's p-well to deep n-well junction, about 48 um2
* The kit's pw2dn model divides its series resistance by the area in um2, which
* leaves about 2e-11 Ohm and microamperes of numerical current on hold. The same
* junction without that resistance is about 20 fF at 1.1 to 1.6 V reverse
* bias (benches/review/pwell_diode.sp), so it stands here as a capacitor to the
* deep n-well on vdd.
cpwell top vdd 20f

* input to switch, holder and both comparators, 200 um
cvin vin vss 20f

* reference taps, 100 um and 50 um
cvcm vcm vss 10f
cvtrig vtrig vss 5f

* logic to front end and latch, 150 um each
ctrack track vss 15f
cpark park vss 15f
clatch latch_clk vss 15f

* comparator outputs to logic, 100 um each
ctrig trig vss 10f
cpeak peak vss 10f
cdecision decision vss 10f

* logic to bottom-plate drivers, 100 um each
cdac9 dac9 vss 10f
cdac8 dac8 vss 10f
cdac7 dac7 vss 10f
cdac6 dac6 vss 10f
cdac5 dac5 vss 10f
cdac4 dac4 vss 10f
cdac3 dac3 vss 10f
cdac2 dac2 vss 10f
cdac1 dac1 vss 10f
cdac0 dac0 vss 10f
.ends

* Bottom-plate routing, about 0.12 fF for each unit it reaches, 2 fF at least
.subckt wires_dac b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 vss
cb9 b9 vss 61f
cb8 b8 vss 31f
cb7 b7 vss 15f
cb6 b6 vss 8f
cb5 b5 vss 4f
cb4 b4 vss 2f
cb3 b3 vss 2f
cb2 b2 vss 2f
cb1 b1 vss 2f
cb0 b0 vss 2f
.ends
