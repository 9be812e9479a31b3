v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -400 0 0 0 {name=p1 lab=ib1e}
C {opin.sym} -400 40 0 0 {name=p2 lab=ib1o}
C {opin.sym} -400 80 0 0 {name=p3 lab=ib2e}
C {opin.sym} -400 120 0 0 {name=p4 lab=ib2o}
C {opin.sym} -400 160 0 0 {name=p5 lab=ibqe}
C {opin.sym} -400 200 0 0 {name=p6 lab=ibqo}
C {opin.sym} -400 240 0 0 {name=p7 lab=ibd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP1 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l1 lab=vbn}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
T {long l for low clm} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MP2 L=8 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=vbp}
C {lab_pin.sym} 320 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=vdd}
T {matches mp1} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN1 L=8 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l9 lab=vbn}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 620 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l12 lab=vss}
T {unit, weak inversion at 150 na} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=MN2 L=8 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} 920 130 0 0 {name=l15 lab=nr}
C {lab_pin.sym} 920 100 0 0 {name=l16 lab=vss}
T {four units} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=R1 W=0.35 L=288 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 70 0 0 {name=l17 lab=nr}
C {lab_pin.sym} 1200 130 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1180 100 0 0 {name=l19 lab=vss}
T {sets 190 na from n vt ln 4} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MO1 L=8 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l20 lab=ib1e}
C {lab_pin.sym} 1480 100 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 1520 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l23 lab=vss}
T {100 na, l as mn1} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MO2 L=8 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l24 lab=ib1o}
C {lab_pin.sym} 1780 100 0 0 {name=l25 lab=vbn}
C {lab_pin.sym} 1820 130 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l27 lab=vss}
T {100 na, l as mn1} 1840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=MO3 L=8 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l28 lab=ib2e}
C {lab_pin.sym} 2080 100 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 2120 130 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 2120 100 0 0 {name=l31 lab=vss}
T {100 na, l as mn1} 2140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MO4 L=8 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l32 lab=ib2o}
C {lab_pin.sym} -20 400 0 0 {name=l33 lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l35 lab=vss}
T {100 na, l as mn1} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MO5 L=8 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l36 lab=ibqe}
C {lab_pin.sym} 280 400 0 0 {name=l37 lab=vbn}
C {lab_pin.sym} 320 430 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l39 lab=vss}
T {100 na, l as mn1} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MO6 L=8 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l40 lab=ibqo}
C {lab_pin.sym} 580 400 0 0 {name=l41 lab=vbn}
C {lab_pin.sym} 620 430 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l43 lab=vss}
T {100 na, l as mn1} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=MO7 L=8 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l44 lab=ibd}
C {lab_pin.sym} 880 400 0 0 {name=l45 lab=vbn}
C {lab_pin.sym} 920 430 0 0 {name=l46 lab=vss}
C {lab_pin.sym} 920 400 0 0 {name=l47 lab=vss}
T {100 na, l as mn1} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MS1 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l48 lab=su1}
C {lab_pin.sym} 1180 400 0 0 {name=l49 lab=vbn}
C {lab_pin.sym} 1220 370 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l51 lab=vdd}
T {weak pull-up, three in series} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MS2 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 430 0 0 {name=l52 lab=su2}
C {lab_pin.sym} 1480 400 0 0 {name=l53 lab=vbn}
C {lab_pin.sym} 1520 370 0 0 {name=l54 lab=su1}
C {lab_pin.sym} 1520 400 0 0 {name=l55 lab=vdd}
T {w 0.55, the 0.42 bin fails at ss} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=MS5 L=20 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 430 0 0 {name=l56 lab=st}
C {lab_pin.sym} 1780 400 0 0 {name=l57 lab=vbn}
C {lab_pin.sym} 1820 370 0 0 {name=l58 lab=su2}
C {lab_pin.sym} 1820 400 0 0 {name=l59 lab=vdd}
T {about 60 na in all} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 400 0 0 {name=MS3 L=8 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 0 {name=l60 lab=st}
C {lab_pin.sym} 2080 400 0 0 {name=l61 lab=vbn}
C {lab_pin.sym} 2120 430 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 2120 400 0 0 {name=l63 lab=vss}
T {overrides the pull-up once running} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MS4 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l64 lab=vbp}
C {lab_pin.sym} -20 700 0 0 {name=l65 lab=st}
C {lab_pin.sym} 20 730 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 20 700 0 0 {name=l67 lab=vss}
T {start-up kick} 40 740 0 0 0.2 0.2 {}
C {capa.sym} 300 700 0 0 {name=cw1 m=1 value=5f}
C {lab_pin.sym} 300 670 0 0 {name=l68 lab=vbn}
C {lab_pin.sym} 300 730 0 0 {name=l69 lab=vss}
T {wire estimate} 340 740 0 0 0.2 0.2 {}
