v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=ib_holder}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=ib_peak}
C {devices/iopin.sym} -400 -120 0 0 {name=p4 lab=ib_trig}
C {devices/iopin.sym} -400 -100 0 0 {name=p5 lab=ib_preamp}
T {beta multiplier core} 0 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=pb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=pb}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {L = 2 for output resistance, so the current holds over 1.7 to 1.9 V} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M4 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 220 30 0 0 {name=l6 lab=nb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=pb}
C {devices/lab_pin.sym} 220 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} 220 230 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 180 200 0 0 {name=l11 lab=nb}
C {devices/lab_pin.sym} 220 200 0 0 {name=l12 lab=vss}
T {reference diode, copied 1:1 to every output} 240 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2[3:0] L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} 20 230 0 0 {name=l14 lab=rs}
C {devices/lab_pin.sym} -20 200 0 0 {name=l15 lab=nb}
C {devices/lab_pin.sym} 20 200 0 0 {name=l16 lab=vss}
T {four units of M1, K = 4} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 400 0 0 {name=RS0 L=12.4 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l17 lab=rs}
C {devices/lab_pin.sym} 0 430 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 400 0 0 {name=l19 lab=vss}
T {sets 5 uA with K = 4 (L = 12.4 um, 14.4 kOhm)} 40 350 0 0 0.2 0.2 {}
T {start-up holds su high until M1 conducts} 400 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MS1 L=20 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 0 {name=l21 lab=su}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 420 0 0 0 {name=l23 lab=vdd}
T {weak pull-up, well under 1 uA} 440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MS2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 0 {name=l24 lab=su}
C {devices/lab_pin.sym} 420 230 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l26 lab=nb}
C {devices/lab_pin.sym} 420 200 0 0 {name=l27 lab=vss}
T {pulls su low once the core runs} 440 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l28 lab=pb}
C {devices/lab_pin.sym} 620 30 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l30 lab=su}
C {devices/lab_pin.sym} 620 0 0 0 {name=l31 lab=vss}
T {kicks pb low while the core is off} 640 -50 0 0 0.2 0.2 {}
T {output mirrors} 800 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MO0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l32 lab=ib_holder}
C {devices/lab_pin.sym} 820 230 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} 780 200 0 0 {name=l34 lab=nb}
C {devices/lab_pin.sym} 820 200 0 0 {name=l35 lab=vss}
T {5 uA sink, same unit as M1, L = 2 because the consumer diode puts the drain near 1 V} 840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MO1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l36 lab=ib_peak}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 980 200 0 0 {name=l38 lab=nb}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MO2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l40 lab=ib_trig}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l42 lab=nb}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MO3 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l44 lab=ib_preamp}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l46 lab=nb}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l47 lab=vss}
