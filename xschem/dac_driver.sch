v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 -200 0 0 {name=p0 lab=d}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=bot}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vref}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=vss}
T {buffer the code input} 0 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=dn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=d}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {minimum input inverter, 16 share one SAR output} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MNI0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=dn}
C {devices/lab_pin.sym} 20 130 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l7 lab=d}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MPI1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l10 lab=dp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 lab=dn}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MNI1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 0 {name=l13 lab=dp}
C {devices/lab_pin.sym} 220 130 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 180 100 0 0 {name=l15 lab=dn}
C {devices/lab_pin.sym} 220 100 0 0 {name=l16 lab=vss}
T {break-before-make, each enable waits for the other switch to open} 400 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPA1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l18 lab=pa}
C {devices/lab_pin.sym} 380 0 0 0 {name=l19 lab=dn}
C {devices/lab_pin.sym} 420 0 0 0 {name=l20 lab=vdd}
T {series NOR pull-up, 3x to match the pull-down} 440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MPA2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l21 lab=pa}
C {devices/lab_pin.sym} 420 130 0 0 {name=l22 lab=ga}
C {devices/lab_pin.sym} 380 100 0 0 {name=l23 lab=gb}
C {devices/lab_pin.sym} 420 100 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MNA1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l25 lab=ga}
C {devices/lab_pin.sym} 420 230 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l27 lab=dn}
C {devices/lab_pin.sym} 420 200 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNA2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=ga}
C {devices/lab_pin.sym} 420 330 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 380 300 0 0 {name=l31 lab=gb}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPB1 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 620 30 0 0 {name=l34 lab=pb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l35 lab=dp}
C {devices/lab_pin.sym} 620 0 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPB2 L=0.15 W=1.26 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l37 lab=pb}
C {devices/lab_pin.sym} 620 130 0 0 {name=l38 lab=gb}
C {devices/lab_pin.sym} 580 100 0 0 {name=l39 lab=ga2}
C {devices/lab_pin.sym} 620 100 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNB1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l41 lab=gb}
C {devices/lab_pin.sym} 620 230 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 580 200 0 0 {name=l43 lab=dp}
C {devices/lab_pin.sym} 620 200 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNB2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l45 lab=gb}
C {devices/lab_pin.sym} 620 330 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 580 300 0 0 {name=l47 lab=ga2}
C {devices/lab_pin.sym} 620 300 0 0 {name=l48 lab=vss}
T {drive the vref switch gates} 800 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MPG1 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l50 lab=gap}
C {devices/lab_pin.sym} 780 0 0 0 {name=l51 lab=ga}
C {devices/lab_pin.sym} 820 0 0 0 {name=l52 lab=vdd}
T {gate drivers for about 80 fF of switch gate} 840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MNG1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l53 lab=gap}
C {devices/lab_pin.sym} 820 130 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 780 100 0 0 {name=l55 lab=ga}
C {devices/lab_pin.sym} 820 100 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPG2 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l58 lab=ga2}
C {devices/lab_pin.sym} 980 0 0 0 {name=l59 lab=gap}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MNG2 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l61 lab=ga2}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 980 100 0 0 {name=l63 lab=gap}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNR L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l65 lab=bot}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l66 lab=vref}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l67 lab=ga2}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l68 lab=vss}
T {lvt at the shortest modelled L (0.35), because standard Vt took 16 ns to settle at ss_cold} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 150 0 0 {name=MPR L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l69 lab=vref}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l70 lab=bot}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l71 lab=gap}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l72 lab=vdd}
T {lvt and widest, it sees only 0.8 V of gate drive} 1240 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNS L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l73 lab=bot}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l74 lab=vss}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l75 lab=gb}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l76 lab=vss}
T {vss switch, full 1.8 V gate drive} 1240 250 0 0 0.2 0.2 {}
T {unit driver for 32 units (256 fF), repeated 16 times on b9 down to once on each of b5 to b0} 1200 -200 0 0 0.2 0.2 {}
