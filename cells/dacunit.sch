v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac1 unit, both sides} 0 -160 0 0 0.3 0.3 {}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=top_p}
C {iopin.sym} -300 -70 0 0 {name=p2 lab=top_n}
C {ipin.sym} -300 -40 0 0 {name=p3 lab=s}
C {iopin.sym} -300 -10 0 0 {name=p4 lab=vrefp_g}
C {iopin.sym} -300 20 0 0 {name=p5 lab=vrefn_g}
C {iopin.sym} -300 50 0 0 {name=p6 lab=vcm}
C {ipin.sym} -300 80 0 0 {name=p7 lab=pa}
C {iopin.sym} -300 110 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 140 0 0 {name=p9 lab=vss}

C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=top_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bp}
T {57 fF, cs/7} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=C2 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 150 -30 0 0 {name=l3 lab=top_n}
C {lab_pin.sym} 150 30 0 0 {name=l4 lab=bn}
T {57 fF, cs/7} 170 -10 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 350 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 310 0 0 0 {name=l5 lab=s}
C {lab_pin.sym} 390 0 0 0 {name=l6 lab=sb}

C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M1 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=bp}
C {lab_pin.sym} -20 200 0 0 {name=l8 lab=sb}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=vrefp_g}
C {lab_pin.sym} 20 200 0 0 {name=l10 lab=vdd}
T {min size, 57 fF settles in ns} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=M2 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 170 0 0 {name=l11 lab=bp}
C {lab_pin.sym} 180 200 0 0 {name=l12 lab=sb}
C {lab_pin.sym} 220 230 0 0 {name=l13 lab=vrefn_g}
C {lab_pin.sym} 220 200 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M3 W=0.42 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 170 0 0 {name=l15 lab=bp}
C {lab_pin.sym} 380 200 0 0 {name=l16 lab=pa}
C {lab_pin.sym} 420 230 0 0 {name=l17 lab=vcm}
C {lab_pin.sym} 420 200 0 0 {name=l18 lab=vss}
T {low vt, passes vcm at 1.62 v} 440 240 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M4 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 430 0 0 {name=l19 lab=bn}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=s}
C {lab_pin.sym} 20 370 0 0 {name=l21 lab=vrefp_g}
C {lab_pin.sym} 20 400 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M5 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 370 0 0 {name=l23 lab=bn}
C {lab_pin.sym} 180 400 0 0 {name=l24 lab=s}
C {lab_pin.sym} 220 430 0 0 {name=l25 lab=vrefn_g}
C {lab_pin.sym} 220 400 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=M6 W=0.42 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 370 0 0 {name=l27 lab=bn}
C {lab_pin.sym} 380 400 0 0 {name=l28 lab=pa}
C {lab_pin.sym} 420 430 0 0 {name=l29 lab=vcm}
C {lab_pin.sym} 420 400 0 0 {name=l30 lab=vss}

