v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p0 lab=vref}
C {devices/opin.sym} -400 -180 0 0 {name=p1 lab=vcm}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=vtrig}
C {devices/iopin.sym} -400 -140 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=R0 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vref}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {16 equal units of 12.3 kOhm, 4 uA from 0.8 V} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 0 0 0 {name=R1 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -30 0 0 {name=l4 lab=n1}
C {devices/lab_pin.sym} 100 30 0 0 {name=l5 lab=n2}
C {devices/lab_pin.sym} 80 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 200 0 0 0 {name=R2 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l7 lab=n2}
C {devices/lab_pin.sym} 200 30 0 0 {name=l8 lab=n3}
C {devices/lab_pin.sym} 180 0 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 0 0 0 {name=R3 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l10 lab=n3}
C {devices/lab_pin.sym} 300 30 0 0 {name=l11 lab=n4}
C {devices/lab_pin.sym} 280 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 0 0 0 {name=R4 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l13 lab=n4}
C {devices/lab_pin.sym} 400 30 0 0 {name=l14 lab=n5}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 0 0 0 {name=R5 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l16 lab=n5}
C {devices/lab_pin.sym} 500 30 0 0 {name=l17 lab=n6}
C {devices/lab_pin.sym} 480 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 600 0 0 0 {name=R6 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l19 lab=n6}
C {devices/lab_pin.sym} 600 30 0 0 {name=l20 lab=n7}
C {devices/lab_pin.sym} 580 0 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 0 0 0 {name=R7 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l22 lab=n7}
C {devices/lab_pin.sym} 700 30 0 0 {name=l23 lab=vcm}
C {devices/lab_pin.sym} 680 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=R8 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l25 lab=vcm}
C {devices/lab_pin.sym} 800 30 0 0 {name=l26 lab=n9}
C {devices/lab_pin.sym} 780 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 0 0 0 {name=R9 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l28 lab=n9}
C {devices/lab_pin.sym} 900 30 0 0 {name=l29 lab=n10}
C {devices/lab_pin.sym} 880 0 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1000 0 0 0 {name=R10 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l31 lab=n10}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l32 lab=vtrig}
C {devices/lab_pin.sym} 980 0 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1100 0 0 0 {name=R11 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l34 lab=vtrig}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l35 lab=n12}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R12 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l37 lab=n12}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l38 lab=n13}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 0 0 0 {name=R13 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l40 lab=n13}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l41 lab=n14}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 0 0 0 {name=R14 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -30 0 0 {name=l43 lab=n14}
C {devices/lab_pin.sym} 1400 30 0 0 {name=l44 lab=n15}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 1500 0 0 0 {name=R15 L=10.5 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l46 lab=n15}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l48 lab=vss}
T {vcm = 8/16 vref and vtrig = 5/16 vref, taken from equal units so that contact resistance cancels in the ratio} 0 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CREF[31:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 270 0 0 {name=l49 lab=vref}
C {devices/lab_pin.sym} 0 330 0 0 {name=l50 lab=vss}
T {vref decoupling, 32 x 30x30 um, about 58 pF at tt} 40 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=CCM[7:0] model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 270 0 0 {name=l51 lab=vcm}
C {devices/lab_pin.sym} 300 330 0 0 {name=l52 lab=vss}
T {vcm decoupling against latch kickback, about 15 pF} 340 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CTRIG model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l53 lab=vtrig}
C {devices/lab_pin.sym} 600 330 0 0 {name=l54 lab=vss}
T {vtrig filter, about 1.8 pF} 640 250 0 0 0.2 0.2 {}
