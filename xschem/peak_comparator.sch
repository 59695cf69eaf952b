v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Peak comparator} -400 -450 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {diode for the 5 uA bias input} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MT[2:0] L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 270 30 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 230 0 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vdd}
T {3 units, 14.9 uA at tt} 230 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=MS L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 lab=s2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l11 lab=ib}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
T {second-stage load, 3.2 uA at tt} 480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 0 0 0 {name=M1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 770 30 0 0 {name=l14 lab=d1}
C {devices/lab_pin.sym} 730 0 0 0 {name=l15 lab=g1}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=vdd}
T {equal pair, body at vdd for drain headroom at 0.2 V} 730 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 0 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l18 lab=o}
C {devices/lab_pin.sym} 980 0 0 0 {name=l19 lab=hold}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vdd}
T {hold side, 7.3 fF of gate at tt} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 0 0 0 {name=M3 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l21 lab=d1}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l22 lab=d1}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l24 lab=vss}
T {diode} 1230 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M4 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=o}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=d1}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {1:1 mirror, L = 1 for matching} -20 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 200 0 0 {name=MZ L=1 W=5.33 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 170 0 0 {name=l29 lab=o}
C {devices/lab_pin.sym} 230 200 0 0 {name=l30 lab=gz}
C {devices/lab_pin.sym} 270 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 270 200 0 0 {name=l32 lab=vss}
T {nulling device, diode while track is high} 230 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=MSW1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l33 lab=o}
C {devices/lab_pin.sym} 480 200 0 0 {name=l34 lab=track}
C {devices/lab_pin.sym} 520 230 0 0 {name=l35 lab=gz}
C {devices/lab_pin.sym} 520 200 0 0 {name=l36 lab=vss}
T {first-stage nulling switch} 480 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 200 0 0 {name=MC L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 170 0 0 {name=l37 lab=s2}
C {devices/lab_pin.sym} 730 200 0 0 {name=l38 lab=g2}
C {devices/lab_pin.sym} 770 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 770 200 0 0 {name=l40 lab=vss}
T {second stage, its offset is stored on CC} 730 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MSW2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l41 lab=s2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l42 lab=track}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l43 lab=g2}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l44 lab=vss}
T {second-stage nulling switch} 980 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 200 0 0 {name=MI1N L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 170 0 0 {name=l45 lab=trackb}
C {devices/lab_pin.sym} 1230 200 0 0 {name=l46 lab=track}
C {devices/lab_pin.sym} 1270 230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1270 200 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MI1P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 430 0 0 {name=l50 lab=trackb}
C {devices/lab_pin.sym} -20 400 0 0 {name=l51 lab=track}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 400 0 0 {name=MI2N L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 370 0 0 {name=l53 lab=delayed}
C {devices/lab_pin.sym} 230 400 0 0 {name=l54 lab=trackb}
C {devices/lab_pin.sym} 270 430 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 270 400 0 0 {name=l56 lab=vss}
T {long devices delay the kick past the switch opening} 230 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MI2P L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 520 430 0 0 {name=l58 lab=delayed}
C {devices/lab_pin.sym} 480 400 0 0 {name=l59 lab=trackb}
C {devices/lab_pin.sym} 520 400 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 400 0 0 {name=MI4N L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 370 0 0 {name=l61 lab=maskb}
C {devices/lab_pin.sym} 730 400 0 0 {name=l62 lab=delayed}
C {devices/lab_pin.sym} 770 430 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 770 400 0 0 {name=l64 lab=vss}
T {L = 4 holds the mask about 6 ns at ff_cold} 730 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MI4P L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l66 lab=maskb}
C {devices/lab_pin.sym} 980 400 0 0 {name=l67 lab=delayed}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 400 0 0 {name=MI5N L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 370 0 0 {name=l69 lab=mask}
C {devices/lab_pin.sym} 1230 400 0 0 {name=l70 lab=maskb}
C {devices/lab_pin.sym} 1270 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1270 400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MI5P L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 20 630 0 0 {name=l74 lab=mask}
C {devices/lab_pin.sym} -20 600 0 0 {name=l75 lab=maskb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 600 0 0 {name=MI6N L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 0 {name=l77 lab=s2b}
C {devices/lab_pin.sym} 230 600 0 0 {name=l78 lab=s2}
C {devices/lab_pin.sym} 270 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 270 600 0 0 {name=l80 lab=vss}
T {skewed inverter trips early on s2} 230 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MI6P L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 520 630 0 0 {name=l82 lab=s2b}
C {devices/lab_pin.sym} 480 600 0 0 {name=l83 lab=s2}
C {devices/lab_pin.sym} 520 600 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 600 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 570 0 0 {name=l85 lab=peak}
C {devices/lab_pin.sym} 730 600 0 0 {name=l86 lab=s2b}
C {devices/lab_pin.sym} 770 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 770 600 0 0 {name=l88 lab=vss}
T {NOR keeps the flag low while track or mask is high} 730 645 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l89 lab=peak}
C {devices/lab_pin.sym} 980 600 0 0 {name=l90 lab=track}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1250 600 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 570 0 0 {name=l93 lab=peak}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l94 lab=mask}
C {devices/lab_pin.sym} 1270 630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1270 600 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP1 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 0 {name=l98 lab=pm1}
C {devices/lab_pin.sym} -20 800 0 0 {name=l99 lab=track}
C {devices/lab_pin.sym} 20 800 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 800 0 0 {name=MP2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 770 0 0 {name=l101 lab=pm1}
C {devices/lab_pin.sym} 270 830 0 0 {name=l102 lab=pm2}
C {devices/lab_pin.sym} 230 800 0 0 {name=l103 lab=mask}
C {devices/lab_pin.sym} 270 800 0 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MP3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 770 0 0 {name=l105 lab=pm2}
C {devices/lab_pin.sym} 520 830 0 0 {name=l106 lab=peak}
C {devices/lab_pin.sym} 480 800 0 0 {name=l107 lab=s2b}
C {devices/lab_pin.sym} 520 800 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=CAZ model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l109 lab=gz}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l110 lab=vss}
T {stores the nulling gate voltage} -20 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 1000 0 0 {name=CK model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 250 970 0 0 {name=l111 lab=gz}
C {devices/lab_pin.sym} 250 1030 0 0 {name=l112 lab=delayed}
T {kick after the switches open sets the threshold} 230 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1000 0 0 {name=CC model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 970 0 0 {name=l113 lab=o}
C {devices/lab_pin.sym} 500 1030 0 0 {name=l114 lab=g2}
T {stores the second-stage offset} 480 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 1000 0 0 {name=MF L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 970 0 0 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 730 1000 0 0 {name=l121 lab=ib}
C {devices/lab_pin.sym} 770 1030 0 0 {name=l122 lab=o}
C {devices/lab_pin.sym} 770 1000 0 0 {name=l123 lab=vdd}
T {fixed 5.0 uA at tt, which MZ sinks once stored} 730 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1000 0 0 {name=MSWH L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l124 lab=g1}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l125 lab=track}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l126 lab=hold}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l127 lab=vss}
T {pair sees hold on both gates while tracking} 980 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 1000 0 0 {name=MSWVN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 970 0 0 {name=l128 lab=g1}
C {devices/lab_pin.sym} 1230 1000 0 0 {name=l129 lab=trackb}
C {devices/lab_pin.sym} 1270 1030 0 0 {name=l130 lab=vin}
C {devices/lab_pin.sym} 1270 1000 0 0 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MSWVP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l132 lab=g1}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l133 lab=track}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l134 lab=vin}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l135 lab=vdd}
C {devices/ipin.sym} -400 -300 0 0 {name=p0 lab=vin}
C {devices/ipin.sym} -400 -280 0 0 {name=p1 lab=hold}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=track}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=ib}
C {devices/opin.sym} -400 -220 0 0 {name=p4 lab=peak}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p6 lab=vss}
