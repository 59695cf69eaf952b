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
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MT[1:0] L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 270 30 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 230 0 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vdd}
T {2 units, 10 uA tail} 230 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=M1 L=0.5 W=3.74 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 lab=d1}
C {devices/lab_pin.sym} 480 0 0 0 {name=l11 lab=vin}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=tail}
T {low-threshold pair keeps the tail in saturation at 0.7 V, vin device narrower than M2 sets the threshold} 480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 750 0 0 0 {name=M2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 770 30 0 0 {name=l14 lab=d2}
C {devices/lab_pin.sym} 730 0 0 0 {name=l15 lab=hold}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=tail}
T {hold side, keeps the top-plate load near 20 fF} 730 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=M3 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=d1}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=d1}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
T {diode loads keep the first stage fast} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 0 0 0 {name=M4 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l21 lab=d2}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l22 lab=d2}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M5 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=d1}
C {devices/lab_pin.sym} -20 200 0 0 {name=l26 lab=d2}
C {devices/lab_pin.sym} 20 230 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vss}
T {cross-coupled pair below the diodes raises gain, no hysteresis} -20 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 200 0 0 {name=M6 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 170 0 0 {name=l29 lab=d2}
C {devices/lab_pin.sym} 230 200 0 0 {name=l30 lab=d1}
C {devices/lab_pin.sym} 270 230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 270 200 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=M7 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l33 lab=e1}
C {devices/lab_pin.sym} 480 200 0 0 {name=l34 lab=d1}
C {devices/lab_pin.sym} 520 230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=l36 lab=vss}
T {second stage mirrors the load currents at 1:1} 480 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 200 0 0 {name=M8 L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 770 170 0 0 {name=l37 lab=o2}
C {devices/lab_pin.sym} 730 200 0 0 {name=l38 lab=d2}
C {devices/lab_pin.sym} 770 230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 770 200 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M9 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l42 lab=e1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l43 lab=e1}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1250 200 0 0 {name=M10 L=0.3 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 170 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1270 230 0 0 {name=l46 lab=o2}
C {devices/lab_pin.sym} 1230 200 0 0 {name=l47 lab=e1}
C {devices/lab_pin.sym} 1270 200 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=o3}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=o2}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
T {inverters restore full swing} -20 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 400 0 0 {name=M12 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 370 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 270 430 0 0 {name=l54 lab=o3}
C {devices/lab_pin.sym} 230 400 0 0 {name=l55 lab=o2}
C {devices/lab_pin.sym} 270 400 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l57 lab=peak}
C {devices/lab_pin.sym} 480 400 0 0 {name=l58 lab=o3}
C {devices/lab_pin.sym} 520 430 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 520 400 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 400 0 0 {name=M14 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 370 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 770 430 0 0 {name=l62 lab=peak}
C {devices/lab_pin.sym} 730 400 0 0 {name=l63 lab=o3}
C {devices/lab_pin.sym} 770 400 0 0 {name=l64 lab=vdd}
C {devices/ipin.sym} -400 -300 0 0 {name=p0 lab=vin}
C {devices/ipin.sym} -400 -280 0 0 {name=p1 lab=hold}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=ib}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=peak}
C {devices/iopin.sym} -400 -220 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=vss}
