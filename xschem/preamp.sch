v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Comparator preamplifier} -400 -450 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=ib}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {diode for the 5 uA bias input} -20 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=MT[5:0] L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 270 30 0 0 {name=l6 lab=tail}
C {devices/lab_pin.sym} 230 0 0 0 {name=l7 lab=ib}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vdd}
T {6 units, 30 uA tail} 230 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M1 L=0.2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 520 30 0 0 {name=l10 lab=outn}
C {devices/lab_pin.sym} 480 0 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=tail}
T {inp load kept under 15 fF, body on tail for headroom at 0.7 V} 480 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=M2 L=0.2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} 770 30 0 0 {name=l14 lab=outp}
C {devices/lab_pin.sym} 730 0 0 0 {name=l15 lab=inn}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=tail}
T {matched to M1} 730 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R1 L=62 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l17 lab=outn}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l19 lab=vss}
T {load sets the gain and keeps the latch input near 0.9 V} 980 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1250 0 0 0 {name=R2 L=62 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1250 -30 0 0 {name=l20 lab=outp}
C {devices/lab_pin.sym} 1250 30 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l22 lab=vss}
T {matched to R1} 1230 45 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -400 -280 0 0 {name=p1 lab=inn}
C {devices/opin.sym} -400 -260 0 0 {name=p2 lab=outp}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=outn}
C {devices/iopin.sym} -400 -220 0 0 {name=p4 lab=ib}
C {devices/iopin.sym} -400 -200 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p6 lab=vss}
