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
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l17 lab=ib}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=ib}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=vdd}
T {5 uA reference diode} 780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MBN L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l21 lab=nb}
C {devices/lab_pin.sym} 980 0 0 0 {name=l22 lab=ib}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNB L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l25 lab=nb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MT L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l29 lab=tail_top}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l30 lab=ib}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l32 lab=vdd}
T {tail, 4 x 5 uA} 1380 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MTP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l34 lab=park}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l35 lab=tail_top}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l36 lab=vdd}
T {tail off while parked} 1580 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M1 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l37 lab=mirror}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l38 lab=gate1}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l40 lab=tail}
T {lvt pair keeps the tail in saturation with hold at 0.7 V and vdd at 1.7 V} 1780 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M2 L=1 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l41 lab=stage1}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l42 lab=vin}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l43 lab=tail}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l44 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=M3 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 0 {name=l45 lab=mirror}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l46 lab=mirror}
C {devices/lab_pin.sym} 2220 30 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M4 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l49 lab=stage1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l50 lab=mirror}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 250 0 0 {name=MXP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 280 0 0 {name=l53 lab=stage1}
C {devices/lab_pin.sym} -20 250 0 0 {name=l54 lab=park_b}
C {devices/lab_pin.sym} 20 220 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 20 250 0 0 {name=l56 lab=vdd}
T {second stage off while parked} -20 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 250 0 0 {name=MLI L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 280 0 0 {name=l57 lab=gate6}
C {devices/lab_pin.sym} 180 250 0 0 {name=l58 lab=ib}
C {devices/lab_pin.sym} 220 220 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 220 250 0 0 {name=l60 lab=vdd}
T {10 uA for the level shift} 180 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 250 0 0 {name=MLS L=0.35 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 280 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 380 250 0 0 {name=l62 lab=stage1}
C {devices/lab_pin.sym} 420 220 0 0 {name=l63 lab=gate6}
C {devices/lab_pin.sym} 420 250 0 0 {name=l64 lab=gate6}
T {lifts the M6 gate so stage1 sits near the load mirror level} 380 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 250 0 0 {name=M6 L=0.35 W=80 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 280 0 0 {name=l65 lab=anode}
C {devices/lab_pin.sym} 580 250 0 0 {name=l66 lab=gate6}
C {devices/lab_pin.sym} 620 220 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 620 250 0 0 {name=l68 lab=vdd}
T {class-AB pull-up, 300 uA with stage1 pulled low} 580 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 250 0 0 {name=M7 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l69 lab=anode}
C {devices/lab_pin.sym} 780 250 0 0 {name=l70 lab=nb}
C {devices/lab_pin.sym} 820 280 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 820 250 0 0 {name=l72 lab=vss}
T {anode sink, 20 uA} 780 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 250 0 0 {name=RZ W=1 L=100 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 220 0 0 {name=l73 lab=stage1}
C {devices/lab_pin.sym} 1000 280 0 0 {name=l74 lab=zero}
C {devices/lab_pin.sym} 980 250 0 0 {name=l75 lab=vss}
T {zero near the pass-device pole at 10 uA} 980 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 250 0 0 {name=MRZ L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l76 lab=stage1}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l77 lab=ready}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l78 lab=zero}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l79 lab=vss}
T {shorts RZ so the ready loop sees plain Miller compensation} 1180 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 250 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 220 0 0 {name=l80 lab=zero}
C {devices/lab_pin.sym} 1400 280 0 0 {name=l81 lab=anode}
T {Miller capacitor} 1380 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=MF L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l82 lab=follow}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l83 lab=ib}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l85 lab=vdd}
T {follower source} 1580 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 250 0 0 {name=MF1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 280 0 0 {name=l86 lab=vss}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l87 lab=hold}
C {devices/lab_pin.sym} 1820 220 0 0 {name=l88 lab=follow}
C {devices/lab_pin.sym} 1820 250 0 0 {name=l89 lab=follow}
T {hold follower} 1780 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 250 0 0 {name=MF3 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l90 lab=anode}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l91 lab=anode}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l92 lab=follow}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l93 lab=follow}
T {clamps the anode near hold after the peak and while parked} 1980 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 250 0 0 {name=MGF L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l94 lab=fb}
C {devices/lab_pin.sym} 2180 250 0 0 {name=l95 lab=ready_b}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l96 lab=gate1}
C {devices/lab_pin.sym} 2220 250 0 0 {name=l97 lab=vss}
T {fb to the pair while active} 2180 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 250 0 0 {name=MGR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 0 {name=l98 lab=ready_level}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l99 lab=ready}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l100 lab=gate1}
C {devices/lab_pin.sym} 2420 250 0 0 {name=l101 lab=vss}
T {ready level to the pair while ready} 2380 295 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RSH W=0.35 L=55 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l102 lab=anode}
C {devices/lab_pin.sym} 0 530 0 0 {name=l103 lab=ready_level}
C {devices/lab_pin.sym} -20 500 0 0 {name=l104 lab=vss}
T {0.25 V shift at 4.5 uA puts the pass device near Vth - 0.15} -20 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=CSH model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 0 {name=l105 lab=anode}
C {devices/lab_pin.sym} 200 530 0 0 {name=l106 lab=ready_level}
T {cancels the pole of RSH and the pair gate} 180 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MSH L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l107 lab=ready_level}
C {devices/lab_pin.sym} 380 500 0 0 {name=l108 lab=nb}
C {devices/lab_pin.sym} 420 530 0 0 {name=l109 lab=shift_low}
C {devices/lab_pin.sym} 420 500 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MSS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l111 lab=shift_low}
C {devices/lab_pin.sym} 580 500 0 0 {name=l112 lab=ready}
C {devices/lab_pin.sym} 620 530 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 620 500 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 500 0 0 {name=MP L=0.35 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 470 0 0 {name=l115 lab=anode}
C {devices/lab_pin.sym} 780 500 0 0 {name=l116 lab=anode}
C {devices/lab_pin.sym} 820 530 0 0 {name=l117 lab=hold}
C {devices/lab_pin.sym} 820 500 0 0 {name=l118 lab=hold}
T {pass device, own p-well in deep n-well} 780 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1000 500 0 0 {name=DPW model=model__parasitic__diode_pw2dn area=30 perim=22 spiceprefix=X}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l119 lab=hold}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l120 lab=vdd}
T {p-well to deep n-well, 5 x 6 um well} 980 545 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1200 500 0 0 {name=DDN model=model__parasitic__diode_ps2dn area=72 perim=34 spiceprefix=X}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l122 lab=vdd}
T {deep n-well to substrate, 8 x 9 um} 1180 545 0 0 0.2 0.2 {}
