v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {StrongARM latch} -400 -450 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {clocked tail} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 0 0 0 {name=M1 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=xp}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=inp}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
T {low-threshold input pair, the preamp output sits near 0.7 V} 230 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=M2 L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=xn}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=inn}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=fn}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=fp}
C {devices/lab_pin.sym} 770 30 0 0 {name=l15 lab=xp}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
T {cross-coupled pair} 730 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l17 lab=fp}
C {devices/lab_pin.sym} 980 0 0 0 {name=l18 lab=fn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l19 lab=xn}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l22 lab=fn}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l23 lab=fp}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 0 {name=l26 lab=fp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l27 lab=fn}
C {devices/lab_pin.sym} 20 200 0 0 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 200 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 170 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 270 230 0 0 {name=l30 lab=fn}
C {devices/lab_pin.sym} 230 200 0 0 {name=l31 lab=clk}
C {devices/lab_pin.sym} 270 200 0 0 {name=l32 lab=vdd}
T {reset to vdd while clk is low} 230 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 200 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 170 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 520 230 0 0 {name=l34 lab=fp}
C {devices/lab_pin.sym} 480 200 0 0 {name=l35 lab=clk}
C {devices/lab_pin.sym} 520 200 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 750 200 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 170 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 770 230 0 0 {name=l38 lab=xp}
C {devices/lab_pin.sym} 730 200 0 0 {name=l39 lab=clk}
C {devices/lab_pin.sym} 770 200 0 0 {name=l40 lab=vdd}
T {reset of the inner nodes removes memory of the last decision} 730 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l42 lab=xn}
C {devices/lab_pin.sym} 980 200 0 0 {name=l43 lab=clk}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1250 200 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 170 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1270 230 0 0 {name=l46 lab=an}
C {devices/lab_pin.sym} 1230 200 0 0 {name=l47 lab=fn}
C {devices/lab_pin.sym} 1270 200 0 0 {name=l48 lab=vdd}
T {inverters give both sides the same load whatever the held state, to avoid memory of the last decision} 1230 245 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l49 lab=an}
C {devices/lab_pin.sym} -20 400 0 0 {name=l50 lab=fn}
C {devices/lab_pin.sym} 20 430 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 400 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 400 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 370 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 270 430 0 0 {name=l54 lab=ap}
C {devices/lab_pin.sym} 230 400 0 0 {name=l55 lab=fp}
C {devices/lab_pin.sym} 270 400 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 370 0 0 {name=l57 lab=ap}
C {devices/lab_pin.sym} 480 400 0 0 {name=l58 lab=fp}
C {devices/lab_pin.sym} 520 430 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 520 400 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 400 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 370 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 770 430 0 0 {name=l62 lab=mn}
C {devices/lab_pin.sym} 730 400 0 0 {name=l63 lab=an}
C {devices/lab_pin.sym} 770 400 0 0 {name=l64 lab=vdd}
T {NOR set-reset latch holds the decision while clk is low} 730 445 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l65 lab=mn}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l66 lab=outn}
C {devices/lab_pin.sym} 980 400 0 0 {name=l67 lab=outp}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1250 400 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 370 0 0 {name=l69 lab=outn}
C {devices/lab_pin.sym} 1230 400 0 0 {name=l70 lab=an}
C {devices/lab_pin.sym} 1270 430 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1270 400 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M18 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l73 lab=outn}
C {devices/lab_pin.sym} -20 600 0 0 {name=l74 lab=outp}
C {devices/lab_pin.sym} 20 630 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 20 600 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=M19 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 270 630 0 0 {name=l78 lab=mp}
C {devices/lab_pin.sym} 230 600 0 0 {name=l79 lab=ap}
C {devices/lab_pin.sym} 270 600 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l81 lab=mp}
C {devices/lab_pin.sym} 520 630 0 0 {name=l82 lab=outp}
C {devices/lab_pin.sym} 480 600 0 0 {name=l83 lab=outn}
C {devices/lab_pin.sym} 520 600 0 0 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 750 600 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 570 0 0 {name=l85 lab=outp}
C {devices/lab_pin.sym} 730 600 0 0 {name=l86 lab=ap}
C {devices/lab_pin.sym} 770 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 770 600 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M22 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l89 lab=outp}
C {devices/lab_pin.sym} 980 600 0 0 {name=l90 lab=outn}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l92 lab=vss}
C {devices/ipin.sym} -400 -300 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -400 -280 0 0 {name=p1 lab=inn}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=clk}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=outp}
C {devices/opin.sym} -400 -220 0 0 {name=p4 lab=outn}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p6 lab=vss}
