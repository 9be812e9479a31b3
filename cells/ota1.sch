v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {ipin.sym} -400 240 0 0 {name=p7 lab=pa}
C {ipin.sym} -400 280 0 0 {name=p8 lab=pab}
C {ipin.sym} -400 320 0 0 {name=p9 lab=pb}
C {ipin.sym} -400 360 0 0 {name=p10 lab=pbb}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MB L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 70 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
T {bias diode} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=M5 L=2 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 130 0 0 {name=l5 lab=tail}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 320 70 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=vdd}
T {60 na tail} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 100 0 0 {name=M1 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 130 0 0 {name=l9 lab=ap}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 620 70 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 620 100 0 0 {name=l12 lab=tail}
T {lvt keeps the tail saturated at ss, large area for flicker} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 100 0 0 {name=M2 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 130 0 0 {name=l13 lab=an}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 920 70 0 0 {name=l15 lab=tail}
C {lab_pin.sym} 920 100 0 0 {name=l16 lab=tail}
T {matches m1} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l17 lab=ap}
C {lab_pin.sym} 1180 100 0 0 {name=l18 lab=ap}
C {lab_pin.sym} 1220 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1220 100 0 0 {name=l20 lab=vss}
T {diode half of the load} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M4 L=2 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l21 lab=ap}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=an}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=vss}
T {cross-coupled, 0.9 of the diode} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=M13 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l25 lab=an}
C {lab_pin.sym} 1780 100 0 0 {name=l26 lab=an}
C {lab_pin.sym} 1820 130 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 1820 100 0 0 {name=l28 lab=vss}
T {matches m3} 1840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M14 L=2 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 70 0 0 {name=l29 lab=an}
C {lab_pin.sym} 2080 100 0 0 {name=l30 lab=ap}
C {lab_pin.sym} 2120 130 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 2120 100 0 0 {name=l32 lab=vss}
T {matches m4} 2140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M6 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=outp}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=ap}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=vss}
T {about 240 na, short for low gate load} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M7 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l37 lab=outn}
C {lab_pin.sym} 280 400 0 0 {name=l38 lab=an}
C {lab_pin.sym} 320 430 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 400 0 0 {name=l40 lab=vss}
T {matches m6} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M8 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 0 {name=l41 lab=outp}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=cmg}
C {lab_pin.sym} 620 370 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 620 400 0 0 {name=l44 lab=vdd}
T {cmfb sets its gate} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=M9 L=2 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 430 0 0 {name=l45 lab=outn}
C {lab_pin.sym} 880 400 0 0 {name=l46 lab=cmg}
C {lab_pin.sym} 920 370 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 920 400 0 0 {name=l48 lab=vdd}
T {matches m8} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 0 {name=l49 lab=cmfb}
C {lab_pin.sym} 1200 430 0 0 {name=l50 lab=cmg}
C {lab_pin.sym} 1180 400 0 0 {name=l51 lab=vss}
T {gate feed, also the cm loop test point} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C1 model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l52 lab=zp}
C {lab_pin.sym} 1500 430 0 0 {name=l53 lab=outp}
T {miller, bottom plate on the output} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 400 0 0 {name=C2 model=cap_mim_m3_1 W=14.5 L=14.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 370 0 0 {name=l54 lab=zn}
C {lab_pin.sym} 1800 430 0 0 {name=l55 lab=outn}
T {matches c1} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 400 0 0 {name=R2 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 370 0 0 {name=l56 lab=ap}
C {lab_pin.sym} 2100 430 0 0 {name=l57 lab=zp}
C {lab_pin.sym} 2080 400 0 0 {name=l58 lab=vss}
T {zero into the left half plane, tracks 1/gm6} 2140 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R3 W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 670 0 0 {name=l59 lab=an}
C {lab_pin.sym} 0 730 0 0 {name=l60 lab=zn}
C {lab_pin.sym} -20 700 0 0 {name=l61 lab=vss}
T {matches r2} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 700 0 0 {name=C3 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 670 0 0 {name=l62 lab=cmfb}
C {lab_pin.sym} 300 730 0 0 {name=l63 lab=outp}
T {cm sense} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=C4 model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l64 lab=cmfb}
C {lab_pin.sym} 600 730 0 0 {name=l65 lab=outn}
T {matches c3} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 700 0 0 {name=C5 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 670 0 0 {name=l66 lab=sbp}
C {lab_pin.sym} 900 730 0 0 {name=l67 lab=sp}
T {refresh, half of c3} 940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=C6 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l68 lab=sbn}
C {lab_pin.sym} 1200 730 0 0 {name=l69 lab=sn}
T {matches c5} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 700 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 670 0 0 {name=l70 lab=sp}
C {lab_pin.sym} 1480 700 0 0 {name=l71 lab=pa}
C {lab_pin.sym} 1520 730 0 0 {name=l72 lab=vcm}
C {lab_pin.sym} 1520 700 0 0 {name=l73 lab=vss}
T {minimum switch, refresh to vcm in phase a} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 700 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 730 0 0 {name=l74 lab=sp}
C {lab_pin.sym} 1780 700 0 0 {name=l75 lab=pab}
C {lab_pin.sym} 1820 670 0 0 {name=l76 lab=vcm}
C {lab_pin.sym} 1820 700 0 0 {name=l77 lab=vdd}
T {minimum switch} 1840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 700 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 730 0 0 {name=l78 lab=sbp}
C {lab_pin.sym} 2080 700 0 0 {name=l79 lab=pab}
C {lab_pin.sym} 2120 670 0 0 {name=l80 lab=ibias}
C {lab_pin.sym} 2120 700 0 0 {name=l81 lab=vdd}
T {minimum switch, to the bias diode} 2140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l82 lab=sp}
C {lab_pin.sym} -20 1000 0 0 {name=l83 lab=pb}
C {lab_pin.sym} 20 1030 0 0 {name=l84 lab=outp}
C {lab_pin.sym} 20 1000 0 0 {name=l85 lab=vss}
T {minimum switch, sense in phase b} 40 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1030 0 0 {name=l86 lab=sp}
C {lab_pin.sym} 280 1000 0 0 {name=l87 lab=pbb}
C {lab_pin.sym} 320 970 0 0 {name=l88 lab=outp}
C {lab_pin.sym} 320 1000 0 0 {name=l89 lab=vdd}
T {minimum switch} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1030 0 0 {name=l90 lab=sbp}
C {lab_pin.sym} 580 1000 0 0 {name=l91 lab=pbb}
C {lab_pin.sym} 620 970 0 0 {name=l92 lab=cmfb}
C {lab_pin.sym} 620 1000 0 0 {name=l93 lab=vdd}
T {minimum switch} 640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M31 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l94 lab=sn}
C {lab_pin.sym} 880 1000 0 0 {name=l95 lab=pa}
C {lab_pin.sym} 920 1030 0 0 {name=l96 lab=vcm}
C {lab_pin.sym} 920 1000 0 0 {name=l97 lab=vss}
T {minimum switch, refresh to vcm in phase a} 940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1030 0 0 {name=l98 lab=sn}
C {lab_pin.sym} 1180 1000 0 0 {name=l99 lab=pab}
C {lab_pin.sym} 1220 970 0 0 {name=l100 lab=vcm}
C {lab_pin.sym} 1220 1000 0 0 {name=l101 lab=vdd}
T {minimum switch} 1240 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=M33 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 0 {name=l102 lab=sbn}
C {lab_pin.sym} 1480 1000 0 0 {name=l103 lab=pab}
C {lab_pin.sym} 1520 970 0 0 {name=l104 lab=ibias}
C {lab_pin.sym} 1520 1000 0 0 {name=l105 lab=vdd}
T {minimum switch, to the bias diode} 1540 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=M34 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l106 lab=sn}
C {lab_pin.sym} 1780 1000 0 0 {name=l107 lab=pb}
C {lab_pin.sym} 1820 1030 0 0 {name=l108 lab=outn}
C {lab_pin.sym} 1820 1000 0 0 {name=l109 lab=vss}
T {minimum switch, sense in phase b} 1840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1000 0 0 {name=M35 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 1030 0 0 {name=l110 lab=sn}
C {lab_pin.sym} 2080 1000 0 0 {name=l111 lab=pbb}
C {lab_pin.sym} 2120 970 0 0 {name=l112 lab=outn}
C {lab_pin.sym} 2120 1000 0 0 {name=l113 lab=vdd}
T {minimum switch} 2140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l114 lab=sbn}
C {lab_pin.sym} -20 1300 0 0 {name=l115 lab=pbb}
C {lab_pin.sym} 20 1270 0 0 {name=l116 lab=cmfb}
C {lab_pin.sym} 20 1300 0 0 {name=l117 lab=vdd}
T {minimum switch} 40 1340 0 0 0.2 0.2 {}

