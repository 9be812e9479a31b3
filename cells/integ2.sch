v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {delayed chopper integrator, y2 = u - y2 at each phase a} 0 -200 0 0 0.3 0.3 {}
T {the feedback pair changes sides, never plates: the ota input and output common modes differ, so a plate swap would move the input common mode by twice that difference} 0 -170 0 0 0.2 0.2 {}
C {ipin.sym} -400 -120 0 0 {name=p1 lab=y1p}
C {ipin.sym} -400 -90 0 0 {name=p2 lab=y1n}
C {ipin.sym} -400 -60 0 0 {name=p3 lab=y2xp}
C {ipin.sym} -400 -30 0 0 {name=p4 lab=y2xn}
C {ipin.sym} -400 0 0 0 {name=p5 lab=dacxp}
C {ipin.sym} -400 30 0 0 {name=p6 lab=dacxn}
C {iopin.sym} -400 60 0 0 {name=p7 lab=vcm}
C {iopin.sym} -400 90 0 0 {name=p8 lab=vcmi}
C {ipin.sym} -400 120 0 0 {name=p9 lab=pa}
C {ipin.sym} -400 150 0 0 {name=p10 lab=pab}
C {ipin.sym} -400 180 0 0 {name=p11 lab=pat}
C {ipin.sym} -400 210 0 0 {name=p12 lab=pb}
C {ipin.sym} -400 240 0 0 {name=p13 lab=pbb}
C {ipin.sym} -400 270 0 0 {name=p14 lab=pbt}
C {ipin.sym} -400 300 0 0 {name=p15 lab=chop}
C {ipin.sym} -400 360 0 0 {name=p17 lab=clr}
C {opin.sym} -400 390 0 0 {name=p18 lab=outp}
C {opin.sym} -400 420 0 0 {name=p19 lab=outn}
C {iopin.sym} -400 450 0 0 {name=p20 lab=ibias}
C {iopin.sym} -400 480 0 0 {name=p21 lab=vdd}
C {iopin.sym} -400 510 0 0 {name=p22 lab=vss}

T {c1 samples y1 - dacx, c2 samples y2x at twice the weight} 0 -60 0 0 0.25 0.25 {}
T {c2 shorts its bottom plates in phase a rather than swapping them onto the other path's y2, which that path's quantizer reads in the same phase. the swap kicked that y2 by up to a third of its value.} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1p W=9.85 L=9.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=b1p}
T {0.2 pf, equal to cf} 20 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 0 0 0 {name=C1n W=9.85 L=9.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 150 -30 0 0 {name=l3 lab=tn}
C {lab_pin.sym} 150 30 0 0 {name=l4 lab=b1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2p W=9.85 L=9.85 MF=1 model=cap_mim_m3_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C3p W=9.85 L=9.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 600 -30 0 0 {name=l5a lab=tp}
C {lab_pin.sym} 600 30 0 0 {name=l6a lab=b2p}
T {second unit of c2, 0.4 pf in all} 620 -10 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=tp}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=C2n W=9.85 L=9.85 MF=1 model=cap_mim_m3_1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 0 0 0 {name=C3n W=9.85 L=9.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 750 -30 0 0 {name=l7a lab=tn}
C {lab_pin.sym} 750 30 0 0 {name=l8a lab=b2n}
C {lab_pin.sym} 450 -30 0 0 {name=l7 lab=tn}
C {lab_pin.sym} 450 30 0 0 {name=l8 lab=b2n}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M10 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 170 0 0 {name=l10d lab=b1p}
C {lab_pin.sym} -20 200 0 0 {name=l10g lab=pb}
C {lab_pin.sym} 20 230 0 0 {name=l10s lab=y1p}
C {lab_pin.sym} 20 200 0 0 {name=l10b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 200 0 0 {name=M11 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 170 230 0 0 {name=l11d lab=b1p}
C {lab_pin.sym} 130 200 0 0 {name=l11g lab=pbb}
C {lab_pin.sym} 170 170 0 0 {name=l11s lab=y1p}
C {lab_pin.sym} 170 200 0 0 {name=l11b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M12 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 320 170 0 0 {name=l12d lab=b1p}
C {lab_pin.sym} 280 200 0 0 {name=l12g lab=pa}
C {lab_pin.sym} 320 230 0 0 {name=l12s lab=dacxp}
C {lab_pin.sym} 320 200 0 0 {name=l12b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 200 0 0 {name=M13 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 470 230 0 0 {name=l13d lab=b1p}
C {lab_pin.sym} 430 200 0 0 {name=l13g lab=pab}
C {lab_pin.sym} 470 170 0 0 {name=l13s lab=dacxp}
C {lab_pin.sym} 470 200 0 0 {name=l13b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M14 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 170 0 0 {name=l14d lab=b1n}
C {lab_pin.sym} 580 200 0 0 {name=l14g lab=pb}
C {lab_pin.sym} 620 230 0 0 {name=l14s lab=y1n}
C {lab_pin.sym} 620 200 0 0 {name=l14b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 200 0 0 {name=M15 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 770 230 0 0 {name=l15d lab=b1n}
C {lab_pin.sym} 730 200 0 0 {name=l15g lab=pbb}
C {lab_pin.sym} 770 170 0 0 {name=l15s lab=y1n}
C {lab_pin.sym} 770 200 0 0 {name=l15b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M16 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 920 170 0 0 {name=l16d lab=b1n}
C {lab_pin.sym} 880 200 0 0 {name=l16g lab=pa}
C {lab_pin.sym} 920 230 0 0 {name=l16s lab=dacxn}
C {lab_pin.sym} 920 200 0 0 {name=l16b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 200 0 0 {name=M17 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1070 230 0 0 {name=l17d lab=b1n}
C {lab_pin.sym} 1030 200 0 0 {name=l17g lab=pab}
C {lab_pin.sym} 1070 170 0 0 {name=l17s lab=dacxn}
C {lab_pin.sym} 1070 200 0 0 {name=l17b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M18 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 370 0 0 {name=l18d lab=b2p}
C {lab_pin.sym} -20 400 0 0 {name=l18g lab=pb}
C {lab_pin.sym} 20 430 0 0 {name=l18s lab=y2xp}
C {lab_pin.sym} 20 400 0 0 {name=l18b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 400 0 0 {name=M19 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 170 430 0 0 {name=l19d lab=b2p}
C {lab_pin.sym} 130 400 0 0 {name=l19g lab=pbb}
C {lab_pin.sym} 170 370 0 0 {name=l19s lab=y2xp}
C {lab_pin.sym} 170 400 0 0 {name=l19b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M20 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 320 370 0 0 {name=l20d lab=b2p}
C {lab_pin.sym} 280 400 0 0 {name=l20g lab=pa}
C {lab_pin.sym} 320 430 0 0 {name=l20s lab=b2n}
C {lab_pin.sym} 320 400 0 0 {name=l20b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 400 0 0 {name=M21 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 470 430 0 0 {name=l21d lab=b2p}
C {lab_pin.sym} 430 400 0 0 {name=l21g lab=pab}
C {lab_pin.sym} 470 370 0 0 {name=l21s lab=b2n}
C {lab_pin.sym} 470 400 0 0 {name=l21b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M22 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 370 0 0 {name=l22d lab=b2n}
C {lab_pin.sym} 580 400 0 0 {name=l22g lab=pb}
C {lab_pin.sym} 620 430 0 0 {name=l22s lab=y2xn}
C {lab_pin.sym} 620 400 0 0 {name=l22b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 400 0 0 {name=M23 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 770 430 0 0 {name=l23d lab=b2n}
C {lab_pin.sym} 730 400 0 0 {name=l23g lab=pbb}
C {lab_pin.sym} 770 370 0 0 {name=l23s lab=y2xn}
C {lab_pin.sym} 770 400 0 0 {name=l23b lab=vdd}

T {top plates, opened first} 0 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=M30 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 820 0 0 {name=l30d lab=tp}
C {lab_pin.sym} -20 850 0 0 {name=l30g lab=pbt}
C {lab_pin.sym} 20 880 0 0 {name=l30s lab=vcmi}
C {lab_pin.sym} 20 850 0 0 {name=l30b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 850 0 0 {name=M31 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 170 820 0 0 {name=l31d lab=tp}
C {lab_pin.sym} 130 850 0 0 {name=l31g lab=pat}
C {lab_pin.sym} 170 880 0 0 {name=l31s lab=sn}
C {lab_pin.sym} 170 850 0 0 {name=l31b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 850 0 0 {name=M32 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 320 820 0 0 {name=l32d lab=tn}
C {lab_pin.sym} 280 850 0 0 {name=l32g lab=pbt}
C {lab_pin.sym} 320 880 0 0 {name=l32s lab=vcmi}
C {lab_pin.sym} 320 850 0 0 {name=l32b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 850 0 0 {name=M33 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 470 820 0 0 {name=l33d lab=tn}
C {lab_pin.sym} 430 850 0 0 {name=l33g lab=pat}
C {lab_pin.sym} 470 880 0 0 {name=l33s lab=sp}
C {lab_pin.sym} 470 850 0 0 {name=l33b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 850 0 0 {name=M34 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 820 0 0 {name=l34d lab=f1i}
C {lab_pin.sym} 580 850 0 0 {name=l34g lab=chopas}
C {lab_pin.sym} 620 880 0 0 {name=l34s lab=sn}
C {lab_pin.sym} 620 850 0 0 {name=l34b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 850 0 0 {name=M35 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 770 820 0 0 {name=l35d lab=f1i}
C {lab_pin.sym} 730 850 0 0 {name=l35g lab=chopbs}
C {lab_pin.sym} 770 880 0 0 {name=l35s lab=sp}
C {lab_pin.sym} 770 850 0 0 {name=l35b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 850 0 0 {name=M36 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 920 820 0 0 {name=l36d lab=f2i}
C {lab_pin.sym} 880 850 0 0 {name=l36g lab=chopas}
C {lab_pin.sym} 920 880 0 0 {name=l36s lab=sp}
C {lab_pin.sym} 920 850 0 0 {name=l36b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 850 0 0 {name=M37 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 1070 820 0 0 {name=l37d lab=f2i}
C {lab_pin.sym} 1030 850 0 0 {name=l37g lab=chopbs}
C {lab_pin.sym} 1070 880 0 0 {name=l37s lab=sn}
C {lab_pin.sym} 1070 850 0 0 {name=l37b lab=vss}
T {min size, small charge injection at the summing nodes} 0 900 0 0 0.2 0.2 {}

T {chopped feedback pair} 0 980 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 850 0 0 {name=Cf1 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 1300 820 0 0 {name=l50 lab=f1i}
C {lab_pin.sym} 1300 880 0 0 {name=l51 lab=f1o}
T {cf 0.2 pf} 1320 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1450 850 0 0 {name=Cf2 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 1450 820 0 0 {name=l52 lab=f2i}
C {lab_pin.sym} 1450 880 0 0 {name=l53 lab=f2o}
C {sky130_fd_pr/nfet_01v8.sym} 0 1050 0 0 {name=M40 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 1020 0 0 {name=l40d lab=f1o}
C {lab_pin.sym} -20 1050 0 0 {name=l40g lab=chopas}
C {lab_pin.sym} 20 1080 0 0 {name=l40s lab=outp}
C {lab_pin.sym} 20 1050 0 0 {name=l40b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 1050 0 0 {name=M41 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 170 1080 0 0 {name=l41d lab=f1o}
C {lab_pin.sym} 130 1050 0 0 {name=l41g lab=chopasn}
C {lab_pin.sym} 170 1020 0 0 {name=l41s lab=outp}
C {lab_pin.sym} 170 1050 0 0 {name=l41b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1050 0 0 {name=M42 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 320 1020 0 0 {name=l42d lab=f1o}
C {lab_pin.sym} 280 1050 0 0 {name=l42g lab=chopbs}
C {lab_pin.sym} 320 1080 0 0 {name=l42s lab=outn}
C {lab_pin.sym} 320 1050 0 0 {name=l42b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 1050 0 0 {name=M43 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 470 1080 0 0 {name=l43d lab=f1o}
C {lab_pin.sym} 430 1050 0 0 {name=l43g lab=chopbsn}
C {lab_pin.sym} 470 1020 0 0 {name=l43s lab=outn}
C {lab_pin.sym} 470 1050 0 0 {name=l43b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=M44 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 1020 0 0 {name=l44d lab=f2o}
C {lab_pin.sym} 580 1050 0 0 {name=l44g lab=chopas}
C {lab_pin.sym} 620 1080 0 0 {name=l44s lab=outn}
C {lab_pin.sym} 620 1050 0 0 {name=l44b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 750 1050 0 0 {name=M45 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 770 1080 0 0 {name=l45d lab=f2o}
C {lab_pin.sym} 730 1050 0 0 {name=l45g lab=chopasn}
C {lab_pin.sym} 770 1020 0 0 {name=l45s lab=outn}
C {lab_pin.sym} 770 1050 0 0 {name=l45b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1050 0 0 {name=M46 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 920 1020 0 0 {name=l46d lab=f2o}
C {lab_pin.sym} 880 1050 0 0 {name=l46g lab=chopbs}
C {lab_pin.sym} 920 1080 0 0 {name=l46s lab=outp}
C {lab_pin.sym} 920 1050 0 0 {name=l46b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1050 1050 0 0 {name=M47 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1070 1080 0 0 {name=l47d lab=f2o}
C {lab_pin.sym} 1030 1050 0 0 {name=l47g lab=chopbsn}
C {lab_pin.sym} 1070 1020 0 0 {name=l47s lab=outp}
C {lab_pin.sym} 1070 1050 0 0 {name=l47b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=M48 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 1220 0 0 {name=l48d lab=sn}
C {lab_pin.sym} -20 1250 0 0 {name=l48g lab=clr}
C {lab_pin.sym} 20 1280 0 0 {name=l48s lab=outp}
C {lab_pin.sym} 20 1250 0 0 {name=l48b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 150 1250 0 0 {name=M49 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 170 1280 0 0 {name=l49d lab=sn}
C {lab_pin.sym} 130 1250 0 0 {name=l49g lab=clrb}
C {lab_pin.sym} 170 1220 0 0 {name=l49s lab=outp}
C {lab_pin.sym} 170 1250 0 0 {name=l49b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1250 0 0 {name=M50 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 320 1220 0 0 {name=l50d lab=sp}
C {lab_pin.sym} 280 1250 0 0 {name=l50g lab=clr}
C {lab_pin.sym} 320 1280 0 0 {name=l50s lab=outn}
C {lab_pin.sym} 320 1250 0 0 {name=l50b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 1250 0 0 {name=M51 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 470 1280 0 0 {name=l51d lab=sp}
C {lab_pin.sym} 430 1250 0 0 {name=l51g lab=clrb}
C {lab_pin.sym} 470 1220 0 0 {name=l51s lab=outn}
C {lab_pin.sym} 470 1250 0 0 {name=l51b lab=vdd}
T {clear across cf} 600 1180 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 400 1450 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 1450 0 0 {name=l63a lab=clr}
C {lab_pin.sym} 440 1450 0 0 {name=l63y lab=clrb}

T {estimated wire loads} 0 1550 0 0 0.25 0.25 {}
C {capa.sym} 0 1620 0 0 {name=cw1 value=5f}
C {lab_pin.sym} 0 1590 0 0 {name=l71p lab=tp}
C {lab_pin.sym} 0 1650 0 0 {name=l71m lab=vss}
C {capa.sym} 100 1620 0 0 {name=cw2 value=5f}
C {lab_pin.sym} 100 1590 0 0 {name=l72p lab=tn}
C {lab_pin.sym} 100 1650 0 0 {name=l72m lab=vss}
C {capa.sym} 200 1620 0 0 {name=cw3 value=3f}
C {lab_pin.sym} 200 1590 0 0 {name=l73p lab=sn}
C {lab_pin.sym} 200 1650 0 0 {name=l73m lab=vss}
C {capa.sym} 300 1620 0 0 {name=cw4 value=3f}
C {lab_pin.sym} 300 1590 0 0 {name=l74p lab=sp}
C {lab_pin.sym} 300 1650 0 0 {name=l74m lab=vss}
C {capa.sym} 400 1620 0 0 {name=cw5 value=15f}
C {lab_pin.sym} 400 1590 0 0 {name=l75p lab=outp}
C {lab_pin.sym} 400 1650 0 0 {name=l75m lab=vss}
C {capa.sym} 500 1620 0 0 {name=cw6 value=15f}
C {lab_pin.sym} 500 1590 0 0 {name=l76p lab=outn}
C {lab_pin.sym} 500 1650 0 0 {name=l76m lab=vss}

T {ota2, pmos input at vcmi} 1800 1250 0 0 0.25 0.25 {}
C {ota2.sym} 1800 1400 0 0 {name=x_ota}
C {lab_pin.sym} 1700 1330 0 0 {name=lo1 lab=sp}
C {lab_pin.sym} 1700 1350 0 0 {name=lo2 lab=sn}
C {lab_pin.sym} 1900 1390 0 0 {name=lo3 lab=outp}
C {lab_pin.sym} 1900 1410 0 0 {name=lo4 lab=outn}
C {lab_pin.sym} 1700 1370 0 0 {name=lo5 lab=vcm}
C {lab_pin.sym} 1700 1390 0 0 {name=lo6 lab=ibias}
C {lab_pin.sym} 1700 1410 0 0 {name=lo7 lab=pa}
C {lab_pin.sym} 1700 1430 0 0 {name=lo8 lab=pab}
C {lab_pin.sym} 1700 1450 0 0 {name=lo9 lab=pb}
C {lab_pin.sym} 1700 1470 0 0 {name=lo10 lab=pbb}
C {lab_pin.sym} 1800 1290 0 0 {name=lo11 lab=vdd}
C {lab_pin.sym} 1800 1510 0 0 {name=lo12 lab=vss}

T {non-overlapping chop phases: a cross-coupled nor pair with four-inverter delays, so that the pair of feedback capacitors is never on both sides at once} 1300 1180 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1300 1250 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1260 1250 0 0 {name=l_x1a lab=chop}
C {lab_pin.sym} 1340 1250 0 0 {name=l_x1y lab=chopx}
C {sky130_stdcells/nor2_1.sym} 1500 1250 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 1230 0 0 {name=l_x2a lab=chopx}
C {lab_pin.sym} 1440 1270 0 0 {name=l_x2b lab=chopbd}
C {lab_pin.sym} 1560 1250 0 0 {name=l_x2y lab=chopa}
C {sky130_stdcells/nor2_1.sym} 1500 1400 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 1380 0 0 {name=l_x3a lab=chop}
C {lab_pin.sym} 1440 1420 0 0 {name=l_x3b lab=chopad}
C {lab_pin.sym} 1560 1400 0 0 {name=l_x3y lab=chopb}
C {sky130_stdcells/inv_1.sym} 1700 1250 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1660 1250 0 0 {name=l_x4a lab=chopa}
C {lab_pin.sym} 1740 1250 0 0 {name=l_x4y lab=chopan}
C {sky130_stdcells/inv_1.sym} 1850 1250 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1810 1250 0 0 {name=l_x5a lab=chopan}
C {lab_pin.sym} 1890 1250 0 0 {name=l_x5y lab=chopa1}
C {sky130_stdcells/inv_1.sym} 2000 1250 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 1250 0 0 {name=l_x6a lab=chopa1}
C {lab_pin.sym} 2040 1250 0 0 {name=l_x6y lab=chopa2}
C {sky130_stdcells/inv_1.sym} 2150 1250 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2110 1250 0 0 {name=l_x7a lab=chopa2}
C {lab_pin.sym} 2190 1250 0 0 {name=l_x7y lab=chopad}
C {sky130_stdcells/inv_1.sym} 1700 1400 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1660 1400 0 0 {name=l_x8a lab=chopb}
C {lab_pin.sym} 1740 1400 0 0 {name=l_x8y lab=chopbn}
C {sky130_stdcells/inv_1.sym} 1850 1400 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1810 1400 0 0 {name=l_x9a lab=chopbn}
C {lab_pin.sym} 1890 1400 0 0 {name=l_x9y lab=chopb1}
C {sky130_stdcells/inv_1.sym} 2000 1400 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1960 1400 0 0 {name=l_x10a lab=chopb1}
C {lab_pin.sym} 2040 1400 0 0 {name=l_x10y lab=chopb2}
C {sky130_stdcells/inv_1.sym} 2150 1400 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2110 1400 0 0 {name=l_x11a lab=chopb2}
C {lab_pin.sym} 2190 1400 0 0 {name=l_x11y lab=chopbd}

T {estimated wire loads} 0 1720 0 0 0.25 0.25 {}
C {capa.sym} 0 1800 0 0 {name=cw7 value=3f}
C {lab_pin.sym} 0 1770 0 0 {name=l77p lab=b1p}
C {lab_pin.sym} 0 1830 0 0 {name=l77m lab=vss}
C {capa.sym} 100 1800 0 0 {name=cw8 value=3f}
C {lab_pin.sym} 100 1770 0 0 {name=l78p lab=b1n}
C {lab_pin.sym} 100 1830 0 0 {name=l78m lab=vss}
T {c1 bottom plates} 30 1840 0 0 0.2 0.2 {}
C {capa.sym} 300 1800 0 0 {name=cw9 value=3f}
C {lab_pin.sym} 300 1770 0 0 {name=l79p lab=b2p}
C {lab_pin.sym} 300 1830 0 0 {name=l79m lab=vss}
C {capa.sym} 400 1800 0 0 {name=cw10 value=3f}
C {lab_pin.sym} 400 1770 0 0 {name=l80p lab=b2n}
C {lab_pin.sym} 400 1830 0 0 {name=l80m lab=vss}
T {c2 bottom plates} 330 1840 0 0 0.2 0.2 {}
C {capa.sym} 600 1800 0 0 {name=cw11 value=3f}
C {lab_pin.sym} 600 1770 0 0 {name=l81p lab=f1i}
C {lab_pin.sym} 600 1830 0 0 {name=l81m lab=vss}
C {capa.sym} 700 1800 0 0 {name=cw12 value=3f}
C {lab_pin.sym} 700 1770 0 0 {name=l82p lab=f2i}
C {lab_pin.sym} 700 1830 0 0 {name=l82m lab=vss}
T {cf plates, summing side} 630 1840 0 0 0.2 0.2 {}
C {capa.sym} 900 1800 0 0 {name=cw13 value=3f}
C {lab_pin.sym} 900 1770 0 0 {name=l83p lab=f1o}
C {lab_pin.sym} 900 1830 0 0 {name=l83m lab=vss}
C {capa.sym} 1000 1800 0 0 {name=cw14 value=3f}
C {lab_pin.sym} 1000 1770 0 0 {name=l84p lab=f2o}
C {lab_pin.sym} 1000 1830 0 0 {name=l84m lab=vss}
T {cf plates, output side} 930 1840 0 0 0.2 0.2 {}
C {capa.sym} 1200 1800 0 0 {name=cw15 value=2f}
C {lab_pin.sym} 1200 1770 0 0 {name=l85p lab=y1p}
C {lab_pin.sym} 1200 1830 0 0 {name=l85m lab=vss}
C {capa.sym} 1300 1800 0 0 {name=cw16 value=2f}
C {lab_pin.sym} 1300 1770 0 0 {name=l86p lab=y1n}
C {lab_pin.sym} 1300 1830 0 0 {name=l86m lab=vss}
T {y1 in to its switches} 1230 1840 0 0 0.2 0.2 {}
C {capa.sym} 1500 1800 0 0 {name=cw17 value=3f}
C {lab_pin.sym} 1500 1770 0 0 {name=l87p lab=y2xp}
C {lab_pin.sym} 1500 1830 0 0 {name=l87m lab=vss}
C {capa.sym} 1600 1800 0 0 {name=cw18 value=3f}
C {lab_pin.sym} 1600 1770 0 0 {name=l88p lab=y2xn}
C {lab_pin.sym} 1600 1830 0 0 {name=l88m lab=vss}
T {y2x in, to both halves} 1530 1840 0 0 0.2 0.2 {}
C {capa.sym} 1800 1800 0 0 {name=cw19 value=2f}
C {lab_pin.sym} 1800 1770 0 0 {name=l89p lab=dacxp}
C {lab_pin.sym} 1800 1830 0 0 {name=l89m lab=vss}
C {capa.sym} 1900 1800 0 0 {name=cw20 value=2f}
C {lab_pin.sym} 1900 1770 0 0 {name=l90p lab=dacxn}
C {lab_pin.sym} 1900 1830 0 0 {name=l90m lab=vss}
T {dac2 lines in} 1830 1840 0 0 0.2 0.2 {}
C {capa.sym} 2100 1800 0 0 {name=cw21 value=3f}
C {lab_pin.sym} 2100 1770 0 0 {name=l91p lab=vcm}
C {lab_pin.sym} 2100 1830 0 0 {name=l91m lab=vss}
C {capa.sym} 2200 1800 0 0 {name=cw22 value=3f}
C {lab_pin.sym} 2200 1770 0 0 {name=l92p lab=vcmi}
C {lab_pin.sym} 2200 1830 0 0 {name=l92m lab=vss}
T {vcm to the ota, vcmi} 2130 1840 0 0 0.2 0.2 {}

T {feedback pair off between phase edges} 1300 1550 0 0 0.25 0.25 {}
T {the pair leaves both sides from d1 to d3 into phase a, so that its charge is taken while ota2 still holds a settled y2. the quantizer's own units move from y1 to y2 just before lclk, and a kick still settling at the chop stayed on the ota2 input capacitance and put about 4 % of y1 - y2 into the next y2. without a latch the same gate also opens the pair from d2 to d3 into phase b.} 1300 1580 0 0 0.2 0.2 {}
C {sky130_stdcells/nor3_1.sym} 1500 1700 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 1660 0 0 {name=l_x20a lab=pat}
C {lab_pin.sym} 1440 1700 0 0 {name=l_x20b lab=pbt}
C {lab_pin.sym} 1440 1740 0 0 {name=l_x20c lab=pa}
C {lab_pin.sym} 1560 1700 0 0 {name=l_x20y lab=brk}
C {sky130_stdcells/dlygate4sd3_1.sym} 1700 1700 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1660 1700 0 0 {name=l_x21a lab=brk}
C {lab_pin.sym} 1740 1700 0 0 {name=l_x21y lab=brkd}
C {sky130_stdcells/nor2_1.sym} 1900 1700 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1840 1680 0 0 {name=l_x22a lab=brk}
C {lab_pin.sym} 1840 1720 0 0 {name=l_x22b lab=brkd}
C {lab_pin.sym} 1960 1700 0 0 {name=l_x22y lab=closed}
C {sky130_stdcells/and2_1.sym} 1500 1850 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1440 1830 0 0 {name=l_x23a lab=chopa}
C {lab_pin.sym} 1440 1870 0 0 {name=l_x23b lab=closed}
C {lab_pin.sym} 1560 1850 0 0 {name=l_x23y lab=chopas}
C {sky130_stdcells/inv_1.sym} 1700 1850 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1660 1850 0 0 {name=l_x24a lab=chopas}
C {lab_pin.sym} 1740 1850 0 0 {name=l_x24y lab=chopasn}
C {sky130_stdcells/and2_1.sym} 1900 1850 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1840 1830 0 0 {name=l_x25a lab=chopb}
C {lab_pin.sym} 1840 1870 0 0 {name=l_x25b lab=closed}
C {lab_pin.sym} 1960 1850 0 0 {name=l_x25y lab=chopbs}
C {sky130_stdcells/inv_1.sym} 2100 1850 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 2060 1850 0 0 {name=l_x26a lab=chopbs}
C {lab_pin.sym} 2140 1850 0 0 {name=l_x26y lab=chopbsn}
