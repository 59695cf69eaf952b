v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {track switch} -400 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p0 lab=vin}
C {devices/iopin.sym} -400 -280 0 0 {name=p1 lab=hold}
C {devices/ipin.sym} -400 -260 0 0 {name=p2 lab=track}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -220 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=track_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=track}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=track_b}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=track}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MS L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l9 lab=vin}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=gate}
C {devices/lab_pin.sym} 420 30 0 0 {name=l11 lab=hold}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vss}
T {Ron about 115 Ohm at 0.7 V, so (300 + Ron) x 10.2 pF stays under 4.6 ns} 380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=boot_top}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=boot_bot}
T {bootstrap, 200 fF against about 20 fF of switch gate} 580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MCT L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l16 lab=gate}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=boot_top}
C {devices/lab_pin.sym} 820 0 0 0 {name=l18 lab=boot_top}
T {charges top plate to vdd while open} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MCB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l19 lab=boot_bot}
C {devices/lab_pin.sym} 980 0 0 0 {name=l20 lab=track_b}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MON L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l23 lab=gate}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l24 lab=gate_ctl}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=boot_top}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l26 lab=boot_top}
T {top plate onto gate} 1180 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MONN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {pulls gate_ctl to the bottom plate, so MON and MONP see vdd, not vin + vdd} 1380 45 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l27 lab=gate_ctl}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l28 lab=track}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l29 lab=boot_bot}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MONP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l31 lab=gate_ctl}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l32 lab=gate}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l33 lab=boot_top}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l34 lab=boot_top}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MBOT L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l35 lab=boot_bot}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l36 lab=gate}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l37 lab=vin}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l38 lab=vss}
T {bottom plate to vin while closed} 1780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MOFC L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l39 lab=gate}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l41 lab=gate_low}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l42 lab=vss}
T {cascode keeps Vds under 1.8 V with gate at vin + vdd} 1980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MOFF L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l43 lab=gate_low}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l44 lab=track_b}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l46 lab=vss}
