v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C9[511:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=pt9 lab=top}
C {devices/lab_pin.sym} 0 30 0 0 {name=pb9 lab=b9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 0 0 0 {name=C8[255:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -30 0 0 {name=pt8 lab=top}
C {devices/lab_pin.sym} 100 30 0 0 {name=pb8 lab=b8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C7[127:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=pt7 lab=top}
C {devices/lab_pin.sym} 200 30 0 0 {name=pb7 lab=b7}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C6[63:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=pt6 lab=top}
C {devices/lab_pin.sym} 300 30 0 0 {name=pb6 lab=b6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C5[31:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=pt5 lab=top}
C {devices/lab_pin.sym} 400 30 0 0 {name=pb5 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C4[15:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -30 0 0 {name=pt4 lab=top}
C {devices/lab_pin.sym} 500 30 0 0 {name=pb4 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3[7:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=pt3 lab=top}
C {devices/lab_pin.sym} 600 30 0 0 {name=pb3 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C2[3:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=pt2 lab=top}
C {devices/lab_pin.sym} 700 30 0 0 {name=pb2 lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=C1[1:0] model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=pt1 lab=top}
C {devices/lab_pin.sym} 800 30 0 0 {name=pb1 lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C0 model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 0 {name=pt0 lab=top}
C {devices/lab_pin.sym} 900 30 0 0 {name=pb0 lab=b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=Cterm model=cap_mim_m3_1 W=1.85 L=1.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=ptt lab=top}
C {devices/lab_pin.sym} 1000 30 0 0 {name=pbt lab=vss}
C {devices/iopin.sym} -300 -200 0 0 {name=p0 lab=top}
C {devices/iopin.sym} -300 -180 0 0 {name=p1 lab=b9}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=b8}
C {devices/iopin.sym} -300 -140 0 0 {name=p3 lab=b7}
C {devices/iopin.sym} -300 -120 0 0 {name=p4 lab=b6}
C {devices/iopin.sym} -300 -100 0 0 {name=p5 lab=b5}
C {devices/iopin.sym} -300 -80 0 0 {name=p6 lab=b4}
C {devices/iopin.sym} -300 -60 0 0 {name=p7 lab=b3}
C {devices/iopin.sym} -300 -40 0 0 {name=p8 lab=b2}
C {devices/iopin.sym} -300 -20 0 0 {name=p9 lab=b1}
C {devices/iopin.sym} -300 0 0 0 {name=p10 lab=b0}
C {devices/iopin.sym} -300 20 0 0 {name=p11 lab=vss}
T {unit 1.85 x 1.85 um drawn, 8.0 fF: 0.24% sigma a unit keeps MSB DNL near 0.08 LSB sigma} 0 -120 0 0 0.3 0.3 {}
T {terminating unit keeps the array at 1024 units, so code = Vp x 1024 / vref} 0 -90 0 0 0.3 0.3 {}
