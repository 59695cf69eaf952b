v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {peak holder} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p0 lab=vin}
C {devices/ipin.sym} -400 -280 0 0 {name=p1 lab=fb}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=hold}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=park}
C {devices/ipin.sym} -400 -220 0 0 {name=p4 lab=ready}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=ib}
C {devices/iopin.sym} -400 -180 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=park_b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=park}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MINP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=park_b}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=park}
C {devices/lab_pin.sym} 220 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MIPR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 0 {name=l9 lab=ready_b}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=ready}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MINR L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l13 lab=ready_b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l14 lab=ready}
C {devices/lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MAP1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=active_mid}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=ready}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {active only with ready and park both low} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MAP2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=active}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=park}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=active_mid}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MAN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=active}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=ready}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MAN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l29 lab=active}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=park}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MAIP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l33 lab=active_b}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=active}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MAIN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l37 lab=active_b}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 lab=active}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 280 0 0 {name=l41 lab=ib}
C {devices/lab_pin.sym} -20 250 0 0 {name=l42 lab=ib}
C {devices/lab_pin.sym} 20 220 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 250 0 0 {name=l44 lab=vdd}
T {5 uA reference diode} -20 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=MBN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 280 0 0 {name=l45 lab=nb}
C {devices/lab_pin.sym} 180 250 0 0 {name=l46 lab=ib}
C {devices/lab_pin.sym} 220 220 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 220 250 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 250 0 0 {name=MNB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l49 lab=nb}
C {devices/lab_pin.sym} 380 250 0 0 {name=l50 lab=nb}
C {devices/lab_pin.sym} 420 280 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 420 250 0 0 {name=l52 lab=vss}
T {NMOS unit, 5 uA at W/L 2} 380 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=MCP L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 280 0 0 {name=l53 lab=casc}
C {devices/lab_pin.sym} 580 250 0 0 {name=l54 lab=ib}
C {devices/lab_pin.sym} 620 220 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 620 250 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=MCB L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l57 lab=casc}
C {devices/lab_pin.sym} 780 250 0 0 {name=l58 lab=casc}
C {devices/lab_pin.sym} 820 280 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 820 250 0 0 {name=l60 lab=vss}
T {cascode gate, folds sit near 0.25 V} 780 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 250 0 0 {name=MT L=1 W=27 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 280 0 0 {name=l61 lab=tail_top}
C {devices/lab_pin.sym} 980 250 0 0 {name=l62 lab=ib}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1020 250 0 0 {name=l64 lab=vdd}
T {tail, 50.7 uA at tt, sets the Miller slew for the 0.5 V edge at ss_cold} 980 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 250 0 0 {name=MTP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l65 lab=tail}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l66 lab=park}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l67 lab=tail_top}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l68 lab=vdd}
T {tail off while parked} 1180 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=M1 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l69 lab=fold1}
C {devices/lab_pin.sym} -20 500 0 0 {name=l70 lab=gate1}
C {devices/lab_pin.sym} 20 470 0 0 {name=l71 lab=tail}
C {devices/lab_pin.sym} 20 500 0 0 {name=l72 lab=tail}
T {lvt pair, 25.3 uA each at tt, gm/Id 12.1, works down to 0.2 V inputs} -20 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 500 0 0 {name=M2 L=0.5 W=32 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 530 0 0 {name=l73 lab=fold2}
C {devices/lab_pin.sym} 180 500 0 0 {name=l74 lab=vin}
C {devices/lab_pin.sym} 220 470 0 0 {name=l75 lab=tail}
C {devices/lab_pin.sym} 220 500 0 0 {name=l76 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MS1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l77 lab=fold1}
C {devices/lab_pin.sym} 380 500 0 0 {name=l78 lab=nb}
C {devices/lab_pin.sym} 420 530 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 420 500 0 0 {name=l80 lab=vss}
T {fold sinks, 42.5 uA each at tt, 17 uA left in each cascode branch} 380 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MS2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l81 lab=fold2}
C {devices/lab_pin.sym} 580 500 0 0 {name=l82 lab=nb}
C {devices/lab_pin.sym} 620 530 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 620 500 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MC1 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l85 lab=mirror}
C {devices/lab_pin.sym} 780 500 0 0 {name=l86 lab=casc}
C {devices/lab_pin.sym} 820 530 0 0 {name=l87 lab=fold1}
C {devices/lab_pin.sym} 820 500 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MC2 L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l89 lab=stage1}
C {devices/lab_pin.sym} 980 500 0 0 {name=l90 lab=casc}
C {devices/lab_pin.sym} 1020 530 0 0 {name=l91 lab=fold2}
C {devices/lab_pin.sym} 1020 500 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MLA L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l93 lab=mirror}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l94 lab=mirror}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l96 lab=vdd}
T {load referenced to vdd like M6} 1180 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 500 0 0 {name=MLB L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 530 0 0 {name=l97 lab=stage1}
C {devices/lab_pin.sym} 1380 500 0 0 {name=l98 lab=mirror}
C {devices/lab_pin.sym} 1420 470 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1420 500 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=MXP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 780 0 0 {name=l101 lab=stage1}
C {devices/lab_pin.sym} -20 750 0 0 {name=l102 lab=stop_b}
C {devices/lab_pin.sym} 20 720 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 20 750 0 0 {name=l104 lab=vdd}
T {second stage off once stopped} -20 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 750 0 0 {name=M6 L=0.75 W=24 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 780 0 0 {name=l105 lab=anode}
C {devices/lab_pin.sym} 180 750 0 0 {name=l106 lab=stage1}
C {devices/lab_pin.sym} 220 720 0 0 {name=l107 lab=source6}
C {devices/lab_pin.sym} 220 750 0 0 {name=l108 lab=vdd}
T {class-AB pull-up, 43 uA at tt with 10 uA drawn, sized for 300 uA at ss and 1.7 V} 180 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_5p73.sym} 1200 750 0 0 {name=RS6 W=5.73 L=1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1200 780 0 0 {name=l110 lab=source6}
C {devices/lab_pin.sym} 1180 750 0 0 {name=l111 lab=vss}
T {light degeneration, L = 1: more pull-up drive to catch the pulse up, phase margin 48.2 deg at ff_cold} 1180 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 750 0 0 {name=M7 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 720 0 0 {name=l112 lab=anode}
C {devices/lab_pin.sym} 380 750 0 0 {name=l113 lab=nb}
C {devices/lab_pin.sym} 420 780 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 420 750 0 0 {name=l115 lab=vss}
T {anode sink, 5.1 uA at tt, below the follower current} 380 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 750 0 0 {name=M7B L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 720 0 0 {name=l116 lab=anode}
C {devices/lab_pin.sym} 1380 750 0 0 {name=l117 lab=nb}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l118 lab=sink_low}
C {devices/lab_pin.sym} 1420 750 0 0 {name=l119 lab=vss}
T {extra anode sink while active, 28 uA at tt, sets the M6 transconductance near the peak} 1380 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 750 0 0 {name=M7S L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 720 0 0 {name=l120 lab=sink_low}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l121 lab=park_b}
C {devices/lab_pin.sym} 1620 780 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} 1620 750 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 750 0 0 {name=RZ W=1 L=47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 720 0 0 {name=l124 lab=stage1_rz}
C {devices/lab_pin.sym} 600 780 0 0 {name=l125 lab=zero}
C {devices/lab_pin.sym} 580 750 0 0 {name=l126 lab=vss}
T {nulling resistor, damps the hold loop at low pass current} 580 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 750 0 0 {name=MRZ L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 720 0 0 {name=l127 lab=stage1_rz}
C {devices/lab_pin.sym} 780 750 0 0 {name=l128 lab=ready_b}
C {devices/lab_pin.sym} 820 780 0 0 {name=l129 lab=zero}
C {devices/lab_pin.sym} 820 750 0 0 {name=l130 lab=vdd}
T {shorts RZ while ready, whose zero would hold the idle loop above unity gain to 200 MHz. A pfet, because stage1 idles near 1.2 V, where an nfet on a vss body stays off} 780 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 750 0 0 {name=CC model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 720 0 0 {name=l131 lab=zero}
C {devices/lab_pin.sym} 1000 780 0 0 {name=l132 lab=anode}
T {Miller capacitor, 26 x 26 trades the 0.5 V edge at ss against the overshoot at ff_hot, where a larger overshoot raises the peak flag before the input peak} 980 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 750 0 0 {name=MCS L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 780 0 0 {name=l133 lab=stage1_rz}
C {devices/lab_pin.sym} 1780 750 0 0 {name=l134 lab=stop}
C {devices/lab_pin.sym} 1820 720 0 0 {name=l135 lab=stage1}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l136 lab=vdd}
T {with MCSN, opens the Miller branch once stopped, so stage1 rising to vdd does not kick the anode up and pump hold} 1780 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 750 0 0 {name=MCSN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 720 0 0 {name=l137 lab=stage1}
C {devices/lab_pin.sym} 1980 750 0 0 {name=l138 lab=stop_b}
C {devices/lab_pin.sym} 2020 780 0 0 {name=l139 lab=stage1_rz}
C {devices/lab_pin.sym} 2020 750 0 0 {name=l140 lab=vss}
T {passes the low stage1 levels of the 300 uA edge} 1980 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MF L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l141 lab=follow}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l142 lab=ib}
C {devices/lab_pin.sym} 20 970 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l144 lab=vdd}
T {follower source, 30 uA at tt, above the parked anode sink} -20 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1000 0 0 {name=MF1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l146 lab=hold}
C {devices/lab_pin.sym} 220 970 0 0 {name=l147 lab=follow}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l148 lab=follow}
T {hold follower, 60 uA at tt while active} 180 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1000 0 0 {name=MF3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l149 lab=anode}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l150 lab=anode}
C {devices/lab_pin.sym} 420 970 0 0 {name=l151 lab=follow}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l152 lab=follow}
T {clamps the anode near hold after the peak and while parked} 380 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MGF L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l153 lab=fb}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l154 lab=active}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l155 lab=gate1}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l156 lab=vss}
T {fb to the pair only while active, so the pair gate is off hold while parked} 580 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MGR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l157 lab=ready_level}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l158 lab=active_b}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l159 lab=gate1}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l160 lab=vss}
T {ready level to the pair otherwise} 780 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MFB L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l161 lab=follow_extra}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l162 lab=ib}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l164 lab=vdd}
T {extra follower current while active, 30 uA at tt, matches M7B} 980 1045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MFS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1030 0 0 {name=l165 lab=follow}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l166 lab=park}
C {devices/lab_pin.sym} 1220 970 0 0 {name=l167 lab=follow_extra}
C {devices/lab_pin.sym} 1220 1000 0 0 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1250 0 0 {name=MRP L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l169 lab=anode}
C {devices/lab_pin.sym} -20 1250 0 0 {name=l170 lab=anode}
C {devices/lab_pin.sym} 20 1280 0 0 {name=l171 lab=ready_level}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l172 lab=ready_level}
T {replica of the pass device at half width, so the ready current is twice the MSH current at every corner} -20 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1250 0 0 {name=CSH model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1220 0 0 {name=l173 lab=anode}
C {devices/lab_pin.sym} 200 1280 0 0 {name=l174 lab=ready_level}
T {cancels the pole of MRP and the pair gate} 180 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1250 0 0 {name=MSH L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1220 0 0 {name=l175 lab=ready_level}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l176 lab=nb}
C {devices/lab_pin.sym} 420 1280 0 0 {name=l177 lab=shift_low}
C {devices/lab_pin.sym} 420 1250 0 0 {name=l178 lab=vss}
T {long quarter unit, so the pass device idles below 1 uA in ready} 380 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1250 0 0 {name=MSS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1220 0 0 {name=l179 lab=shift_low}
C {devices/lab_pin.sym} 580 1250 0 0 {name=l180 lab=ready}
C {devices/lab_pin.sym} 620 1280 0 0 {name=l181 lab=vss}
C {devices/lab_pin.sym} 620 1250 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1250 0 0 {name=MP L=0.35 W=40 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1220 0 0 {name=l183 lab=anode}
C {devices/lab_pin.sym} 780 1250 0 0 {name=l184 lab=anode}
C {devices/lab_pin.sym} 820 1280 0 0 {name=l185 lab=hold}
C {devices/lab_pin.sym} 820 1250 0 0 {name=l186 lab=hold}
T {pass device, own p-well in deep n-well, W = 40 keeps Vgs low enough for 300 uA at 1.7 V; gm/Id 23 at 10 uA, tt} 780 1295 0 0 0.2 0.2 {}
T {The p-well to deep n-well junction under MP (about 20 fF to vdd) stands in the wire-load file
as a capacitor, because the kit's pw2dn model resolves its current only to microamperes.} 980 1295 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1200 1250 0 0 {name=DDN model=model__parasitic__diode_ps2dn area=72 perim=34 spiceprefix=X}
C {devices/lab_pin.sym} 1200 1280 0 0 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1200 1220 0 0 {name=l190 lab=vdd}
T {deep n-well to substrate, 8 x 9 um} 1180 1295 0 0 0.2 0.2 {}
T {crossing detector: stops the holder as soon as hold passes vin} -400 1420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=MXT L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l191 lab=cross_top}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l192 lab=ib}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l194 lab=vdd}
T {tail, 59 uA at tt, drawn only from the switch opening to the stop} -20 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=MXTS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l195 lab=cross_tail}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l196 lab=active_b}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l197 lab=cross_top}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l198 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1500 0 0 {name=MXA L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l199 lab=cross_a}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l200 lab=vin}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l201 lab=cross_tail}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l202 lab=vdd}
T {lvt pair, 30 uA each at tt, gm/Id 10, bodies on vdd for drain headroom at a 0.2 V input} 380 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1500 0 0 {name=MXB L=0.5 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l203 lab=cross_b}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l204 lab=hold}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l205 lab=cross_tail}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l206 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 1500 0 0 {name=MXDA L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l207 lab=cross_a}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l208 lab=cross_a}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l210 lab=vss}
T {diode loads with cross-coupled 0.7 x, gain about 3, recover fast; MXDB 3 % narrower lifts the trip to -1.9 to +1.0 mV from the crossing} 780 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1500 0 0 {name=MXDB L=0.5 W=7.76 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l211 lab=cross_b}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l212 lab=cross_b}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l213 lab=vss}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l214 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1500 0 0 {name=MXNA L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l215 lab=cross_mirror}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l216 lab=cross_a}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 1500 0 0 {name=MXPM L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1420 1530 0 0 {name=l219 lab=cross_mirror}
C {devices/lab_pin.sym} 1380 1500 0 0 {name=l220 lab=cross_mirror}
C {devices/lab_pin.sym} 1420 1470 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 1420 1500 0 0 {name=l222 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1500 0 0 {name=MXPO L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l223 lab=cross}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l224 lab=cross_mirror}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l226 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1500 0 0 {name=MXNB L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 1470 0 0 {name=l227 lab=cross}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l228 lab=cross_b}
C {devices/lab_pin.sym} 1820 1530 0 0 {name=l229 lab=vss}
C {devices/lab_pin.sym} 1820 1500 0 0 {name=l230 lab=vss}
T {output branches, 15 uA at tt, 0.86 of the diode current} 1780 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=MXR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l231 lab=cross}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l232 lab=active_b}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l233 lab=vss}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l234 lab=vss}
T {holds cross low while inactive} 1980 1545 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MPSTOP_B1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l267 lab=stop_mid}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l268 lab=park}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l270 lab=vdd}
T {stop is park or cross} -20 2045 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2000 0 0 {name=MPSTOP_B2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2030 0 0 {name=l271 lab=stop_b}
C {devices/lab_pin.sym} 180 2000 0 0 {name=l272 lab=cross}
C {devices/lab_pin.sym} 220 1970 0 0 {name=l273 lab=stop_mid}
C {devices/lab_pin.sym} 220 2000 0 0 {name=l274 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=MNSTOP_B1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1970 0 0 {name=l275 lab=stop_b}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l276 lab=park}
C {devices/lab_pin.sym} 420 2030 0 0 {name=l277 lab=vss}
C {devices/lab_pin.sym} 420 2000 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MNSTOP_B2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1970 0 0 {name=l279 lab=stop_b}
C {devices/lab_pin.sym} 580 2000 0 0 {name=l280 lab=cross}
C {devices/lab_pin.sym} 620 2030 0 0 {name=l281 lab=vss}
C {devices/lab_pin.sym} 620 2000 0 0 {name=l282 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=MSTP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2030 0 0 {name=l283 lab=stop}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l284 lab=stop_b}
C {devices/lab_pin.sym} 820 1970 0 0 {name=l285 lab=vdd}
C {devices/lab_pin.sym} 820 2000 0 0 {name=l286 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=MSTN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1970 0 0 {name=l287 lab=stop}
C {devices/lab_pin.sym} 980 2000 0 0 {name=l288 lab=stop_b}
C {devices/lab_pin.sym} 1020 2030 0 0 {name=l289 lab=vss}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l290 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 1500 0 0 {name=MXCA L=0.5 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 1470 0 0 {name=l291 lab=cross_a}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l292 lab=cross_b}
C {devices/lab_pin.sym} 2220 1530 0 0 {name=l293 lab=vss}
C {devices/lab_pin.sym} 2220 1500 0 0 {name=l294 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1500 0 0 {name=MXCB L=0.5 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 1470 0 0 {name=l295 lab=cross_b}
C {devices/lab_pin.sym} 2380 1500 0 0 {name=l296 lab=cross_a}
C {devices/lab_pin.sym} 2420 1530 0 0 {name=l297 lab=vss}
C {devices/lab_pin.sym} 2420 1500 0 0 {name=l298 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=MXH L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 0 {name=l299 lab=cross_b}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l300 lab=stop}
C {devices/lab_pin.sym} 20 1780 0 0 {name=l301 lab=hysteresis_low}
C {devices/lab_pin.sym} 20 1750 0 0 {name=l302 lab=vss}
T {hysteresis: 5 uA off cross_b once stopped, about 10 mV, holds the stop through the turn-off step} -20 1795 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1750 0 0 {name=MXHS L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1720 0 0 {name=l303 lab=hysteresis_low}
C {devices/lab_pin.sym} 180 1750 0 0 {name=l304 lab=nb}
C {devices/lab_pin.sym} 220 1780 0 0 {name=l305 lab=vss}
C {devices/lab_pin.sym} 220 1750 0 0 {name=l306 lab=vss}
