v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first integrator, y1 += (vin - dac1)/2} 0 -200 0 0 0.3 0.3 {}
C {ipin.sym} -400 -120 0 0 {name=p1 lab=vinp}
C {ipin.sym} -400 -90 0 0 {name=p2 lab=vinn}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=vrefp}
C {iopin.sym} -400 -30 0 0 {name=p4 lab=vrefn}
C {iopin.sym} -400 0 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 30 0 0 {name=p6 lab=vcmi}
C {ipin.sym} -400 60 0 0 {name=p7 lab=s0}
C {ipin.sym} -400 90 0 0 {name=p8 lab=s1}
C {ipin.sym} -400 120 0 0 {name=p9 lab=s2}
C {ipin.sym} -400 150 0 0 {name=p10 lab=s3}
C {ipin.sym} -400 180 0 0 {name=p11 lab=s4}
C {ipin.sym} -400 210 0 0 {name=p12 lab=s5}
C {ipin.sym} -400 240 0 0 {name=p13 lab=s6}
C {ipin.sym} -400 270 0 0 {name=p14 lab=s7}
C {ipin.sym} -400 300 0 0 {name=p15 lab=pa}
C {ipin.sym} -400 330 0 0 {name=p16 lab=pab}
C {ipin.sym} -400 360 0 0 {name=p17 lab=pat}
C {ipin.sym} -400 390 0 0 {name=p18 lab=pb}
C {ipin.sym} -400 420 0 0 {name=p19 lab=pbb}
C {ipin.sym} -400 450 0 0 {name=p20 lab=pbt}
C {ipin.sym} -400 480 0 0 {name=p21 lab=clr}
C {opin.sym} -400 510 0 0 {name=p22 lab=outp}
C {opin.sym} -400 540 0 0 {name=p23 lab=outn}
C {iopin.sym} -400 570 0 0 {name=p24 lab=ibias}
C {iopin.sym} -400 600 0 0 {name=p25 lab=vdd}
C {iopin.sym} -400 630 0 0 {name=p26 lab=vss}

T {dwa units} 0 -120 0 0 0.25 0.25 {}
C {dacunit.sym} 0 0 0 0 {name=xu0}
C {lab_pin.sym} -80 -80 0 0 {name=l101 lab=tp}
C {lab_pin.sym} -80 -60 0 0 {name=l102 lab=tn}
C {lab_pin.sym} -80 -40 0 0 {name=l103 lab=s0}
C {lab_pin.sym} -80 -20 0 0 {name=l104 lab=rpg}
C {lab_pin.sym} -80 0 0 0 {name=l105 lab=rng}
C {lab_pin.sym} -80 20 0 0 {name=l106 lab=vcm}
C {lab_pin.sym} -80 40 0 0 {name=l107 lab=pa}
C {lab_pin.sym} -80 60 0 0 {name=l108 lab=vdd}
C {lab_pin.sym} -80 80 0 0 {name=l109 lab=vss}
C {dacunit.sym} 200 0 0 0 {name=xu1}
C {lab_pin.sym} 120 -80 0 0 {name=l111 lab=tp}
C {lab_pin.sym} 120 -60 0 0 {name=l112 lab=tn}
C {lab_pin.sym} 120 -40 0 0 {name=l113 lab=s1}
C {lab_pin.sym} 120 -20 0 0 {name=l114 lab=rpg}
C {lab_pin.sym} 120 0 0 0 {name=l115 lab=rng}
C {lab_pin.sym} 120 20 0 0 {name=l116 lab=vcm}
C {lab_pin.sym} 120 40 0 0 {name=l117 lab=pa}
C {lab_pin.sym} 120 60 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 120 80 0 0 {name=l119 lab=vss}
C {dacunit.sym} 400 0 0 0 {name=xu2}
C {lab_pin.sym} 320 -80 0 0 {name=l121 lab=tp}
C {lab_pin.sym} 320 -60 0 0 {name=l122 lab=tn}
C {lab_pin.sym} 320 -40 0 0 {name=l123 lab=s2}
C {lab_pin.sym} 320 -20 0 0 {name=l124 lab=rpg}
C {lab_pin.sym} 320 0 0 0 {name=l125 lab=rng}
C {lab_pin.sym} 320 20 0 0 {name=l126 lab=vcm}
C {lab_pin.sym} 320 40 0 0 {name=l127 lab=pa}
C {lab_pin.sym} 320 60 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 320 80 0 0 {name=l129 lab=vss}
C {dacunit.sym} 600 0 0 0 {name=xu3}
C {lab_pin.sym} 520 -80 0 0 {name=l131 lab=tp}
C {lab_pin.sym} 520 -60 0 0 {name=l132 lab=tn}
C {lab_pin.sym} 520 -40 0 0 {name=l133 lab=s3}
C {lab_pin.sym} 520 -20 0 0 {name=l134 lab=rpg}
C {lab_pin.sym} 520 0 0 0 {name=l135 lab=rng}
C {lab_pin.sym} 520 20 0 0 {name=l136 lab=vcm}
C {lab_pin.sym} 520 40 0 0 {name=l137 lab=pa}
C {lab_pin.sym} 520 60 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 520 80 0 0 {name=l139 lab=vss}
C {dacunit.sym} 800 0 0 0 {name=xu4}
C {lab_pin.sym} 720 -80 0 0 {name=l141 lab=tp}
C {lab_pin.sym} 720 -60 0 0 {name=l142 lab=tn}
C {lab_pin.sym} 720 -40 0 0 {name=l143 lab=s4}
C {lab_pin.sym} 720 -20 0 0 {name=l144 lab=rpg}
C {lab_pin.sym} 720 0 0 0 {name=l145 lab=rng}
C {lab_pin.sym} 720 20 0 0 {name=l146 lab=vcm}
C {lab_pin.sym} 720 40 0 0 {name=l147 lab=pa}
C {lab_pin.sym} 720 60 0 0 {name=l148 lab=vdd}
C {lab_pin.sym} 720 80 0 0 {name=l149 lab=vss}
C {dacunit.sym} 1000 0 0 0 {name=xu5}
C {lab_pin.sym} 920 -80 0 0 {name=l151 lab=tp}
C {lab_pin.sym} 920 -60 0 0 {name=l152 lab=tn}
C {lab_pin.sym} 920 -40 0 0 {name=l153 lab=s5}
C {lab_pin.sym} 920 -20 0 0 {name=l154 lab=rpg}
C {lab_pin.sym} 920 0 0 0 {name=l155 lab=rng}
C {lab_pin.sym} 920 20 0 0 {name=l156 lab=vcm}
C {lab_pin.sym} 920 40 0 0 {name=l157 lab=pa}
C {lab_pin.sym} 920 60 0 0 {name=l158 lab=vdd}
C {lab_pin.sym} 920 80 0 0 {name=l159 lab=vss}
C {dacunit.sym} 1200 0 0 0 {name=xu6}
C {lab_pin.sym} 1120 -80 0 0 {name=l161 lab=tp}
C {lab_pin.sym} 1120 -60 0 0 {name=l162 lab=tn}
C {lab_pin.sym} 1120 -40 0 0 {name=l163 lab=s6}
C {lab_pin.sym} 1120 -20 0 0 {name=l164 lab=rpg}
C {lab_pin.sym} 1120 0 0 0 {name=l165 lab=rng}
C {lab_pin.sym} 1120 20 0 0 {name=l166 lab=vcm}
C {lab_pin.sym} 1120 40 0 0 {name=l167 lab=pa}
C {lab_pin.sym} 1120 60 0 0 {name=l168 lab=vdd}
C {lab_pin.sym} 1120 80 0 0 {name=l169 lab=vss}
C {dacunit.sym} 1400 0 0 0 {name=xu7}
C {lab_pin.sym} 1320 -80 0 0 {name=l171 lab=tp}
C {lab_pin.sym} 1320 -60 0 0 {name=l172 lab=tn}
C {lab_pin.sym} 1320 -40 0 0 {name=l173 lab=s7}
C {lab_pin.sym} 1320 -20 0 0 {name=l174 lab=rpg}
C {lab_pin.sym} 1320 0 0 0 {name=l175 lab=rng}
C {lab_pin.sym} 1320 20 0 0 {name=l176 lab=vcm}
C {lab_pin.sym} 1320 40 0 0 {name=l177 lab=pa}
C {lab_pin.sym} 1320 60 0 0 {name=l178 lab=vdd}
C {lab_pin.sym} 1320 80 0 0 {name=l179 lab=vss}

T {fixed unit, always +1; its bottoms are the gated reference nodes} 1600 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=Cfp W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 1600 -30 0 0 {name=l181 lab=tp}
C {lab_pin.sym} 1600 30 0 0 {name=l182 lab=rpg}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1750 0 0 0 {name=Cfn W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 1750 -30 0 0 {name=l183 lab=tn}
C {lab_pin.sym} 1750 30 0 0 {name=l184 lab=rng}

T {cs, seven units per side so that cs/cu is exactly 7} 0 220 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=Csp0 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 0 270 0 0 {name=l201 lab=tp}
C {lab_pin.sym} 0 330 0 0 {name=l202 lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 300 0 0 {name=Csp1 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 150 270 0 0 {name=l203 lab=tp}
C {lab_pin.sym} 150 330 0 0 {name=l204 lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 300 0 0 {name=Csp2 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 300 270 0 0 {name=l205 lab=tp}
C {lab_pin.sym} 300 330 0 0 {name=l206 lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 300 0 0 {name=Csp3 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 450 270 0 0 {name=l207 lab=tp}
C {lab_pin.sym} 450 330 0 0 {name=l208 lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=Csp4 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 600 270 0 0 {name=l209 lab=tp}
C {lab_pin.sym} 600 330 0 0 {name=l210 lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 300 0 0 {name=Csp5 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 750 270 0 0 {name=l211 lab=tp}
C {lab_pin.sym} 750 330 0 0 {name=l212 lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 300 0 0 {name=Csp6 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 900 270 0 0 {name=l213 lab=tp}
C {lab_pin.sym} 900 330 0 0 {name=l214 lab=bsp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 450 0 0 {name=Csn0 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 0 420 0 0 {name=l221 lab=tn}
C {lab_pin.sym} 0 480 0 0 {name=l222 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 450 0 0 {name=Csn1 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 150 420 0 0 {name=l223 lab=tn}
C {lab_pin.sym} 150 480 0 0 {name=l224 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 450 0 0 {name=Csn2 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 300 420 0 0 {name=l225 lab=tn}
C {lab_pin.sym} 300 480 0 0 {name=l226 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 450 0 0 {name=Csn3 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 450 420 0 0 {name=l227 lab=tn}
C {lab_pin.sym} 450 480 0 0 {name=l228 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 450 0 0 {name=Csn4 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 600 420 0 0 {name=l229 lab=tn}
C {lab_pin.sym} 600 480 0 0 {name=l230 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 450 0 0 {name=Csn5 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 750 420 0 0 {name=l231 lab=tn}
C {lab_pin.sym} 750 480 0 0 {name=l232 lab=bsn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 450 0 0 {name=Csn6 W=5.2 L=5.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 900 420 0 0 {name=l233 lab=tn}
C {lab_pin.sym} 900 480 0 0 {name=l234 lab=bsn}

T {gated references, shared by all units} 0 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M1 W=1 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 20 730 0 0 {name=l301 lab=rpg}
C {lab_pin.sym} -20 700 0 0 {name=l302 lab=pbb}
C {lab_pin.sym} 20 670 0 0 {name=l303 lab=vrefp}
C {lab_pin.sym} 20 700 0 0 {name=l304 lab=vdd}
T {carries nine units} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M2 W=1 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 670 0 0 {name=l305 lab=rng}
C {lab_pin.sym} 180 700 0 0 {name=l306 lab=pb}
C {lab_pin.sym} 220 730 0 0 {name=l307 lab=vrefn}
C {lab_pin.sym} 220 700 0 0 {name=l308 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 700 0 0 {name=M3 W=0.42 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 420 670 0 0 {name=l309 lab=rpg}
C {lab_pin.sym} 380 700 0 0 {name=l310 lab=pa}
C {lab_pin.sym} 420 730 0 0 {name=l311 lab=vcm}
C {lab_pin.sym} 420 700 0 0 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 700 0 0 {name=M4 W=0.42 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 620 670 0 0 {name=l313 lab=rng}
C {lab_pin.sym} 580 700 0 0 {name=l314 lab=pa}
C {lab_pin.sym} 620 730 0 0 {name=l315 lab=vcm}
C {lab_pin.sym} 620 700 0 0 {name=l316 lab=vss}

T {input sampling, bottom plates} 800 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M5 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 820 670 0 0 {name=l317 lab=bsp}
C {lab_pin.sym} 780 700 0 0 {name=l318 lab=pa}
C {lab_pin.sym} 820 730 0 0 {name=l319 lab=vinp}
C {lab_pin.sym} 820 700 0 0 {name=l320 lab=vss}
T {0.4 pf in well under 1 us} 840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=M6 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 730 0 0 {name=l321 lab=bsp}
C {lab_pin.sym} 980 700 0 0 {name=l322 lab=pab}
C {lab_pin.sym} 1020 670 0 0 {name=l323 lab=vinp}
C {lab_pin.sym} 1020 700 0 0 {name=l324 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 700 0 0 {name=M7 W=0.84 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 1220 670 0 0 {name=l325 lab=bsp}
C {lab_pin.sym} 1180 700 0 0 {name=l326 lab=pb}
C {lab_pin.sym} 1220 730 0 0 {name=l327 lab=vcm}
C {lab_pin.sym} 1220 700 0 0 {name=l328 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M8 W=0.84 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 820 870 0 0 {name=l329 lab=bsn}
C {lab_pin.sym} 780 900 0 0 {name=l330 lab=pa}
C {lab_pin.sym} 820 930 0 0 {name=l331 lab=vinn}
C {lab_pin.sym} 820 900 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=M9 W=0.84 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 1020 930 0 0 {name=l333 lab=bsn}
C {lab_pin.sym} 980 900 0 0 {name=l334 lab=pab}
C {lab_pin.sym} 1020 870 0 0 {name=l335 lab=vinn}
C {lab_pin.sym} 1020 900 0 0 {name=l336 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 900 0 0 {name=M10 W=0.84 L=0.15 model=nfet_01v8_lvt}
C {lab_pin.sym} 1220 870 0 0 {name=l337 lab=bsn}
C {lab_pin.sym} 1180 900 0 0 {name=l338 lab=pb}
C {lab_pin.sym} 1220 930 0 0 {name=l339 lab=vcm}
C {lab_pin.sym} 1220 900 0 0 {name=l340 lab=vss}

T {top plates, opened first} 0 820 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M11 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 870 0 0 {name=l341 lab=tp}
C {lab_pin.sym} -20 900 0 0 {name=l342 lab=pat}
C {lab_pin.sym} 20 930 0 0 {name=l343 lab=vcmi}
C {lab_pin.sym} 20 900 0 0 {name=l344 lab=vss}
T {min size, small charge injection} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=M12 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 220 870 0 0 {name=l345 lab=tp}
C {lab_pin.sym} 180 900 0 0 {name=l346 lab=pbt}
C {lab_pin.sym} 220 930 0 0 {name=l347 lab=sn}
C {lab_pin.sym} 220 900 0 0 {name=l348 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M13 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 870 0 0 {name=l349 lab=tn}
C {lab_pin.sym} 380 900 0 0 {name=l350 lab=pat}
C {lab_pin.sym} 420 930 0 0 {name=l351 lab=vcmi}
C {lab_pin.sym} 420 900 0 0 {name=l352 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M14 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 620 870 0 0 {name=l353 lab=tn}
C {lab_pin.sym} 580 900 0 0 {name=l354 lab=pbt}
C {lab_pin.sym} 620 930 0 0 {name=l355 lab=sp}
C {lab_pin.sym} 620 900 0 0 {name=l356 lab=vss}

T {ci 0.8 pf per side} 1400 620 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 700 0 0 {name=Cip W=19.85 L=19.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 1400 670 0 0 {name=l361 lab=sn}
C {lab_pin.sym} 1400 730 0 0 {name=l362 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1550 700 0 0 {name=Cin W=19.85 L=19.85 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 1550 670 0 0 {name=l363 lab=sp}
C {lab_pin.sym} 1550 730 0 0 {name=l364 lab=outn}

T {clear across ci} 0 1020 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M15 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 20 1070 0 0 {name=l371 lab=sn}
C {lab_pin.sym} -20 1100 0 0 {name=l372 lab=clr}
C {lab_pin.sym} 20 1130 0 0 {name=l373 lab=outp}
C {lab_pin.sym} 20 1100 0 0 {name=l374 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 1100 0 0 {name=M16 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 220 1130 0 0 {name=l375 lab=sn}
C {lab_pin.sym} 180 1100 0 0 {name=l376 lab=clrb}
C {lab_pin.sym} 220 1070 0 0 {name=l377 lab=outp}
C {lab_pin.sym} 220 1100 0 0 {name=l378 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1100 0 0 {name=M17 W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 420 1070 0 0 {name=l379 lab=sp}
C {lab_pin.sym} 380 1100 0 0 {name=l380 lab=clr}
C {lab_pin.sym} 420 1130 0 0 {name=l381 lab=outn}
C {lab_pin.sym} 420 1100 0 0 {name=l382 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=M18 W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 620 1130 0 0 {name=l383 lab=sp}
C {lab_pin.sym} 580 1100 0 0 {name=l384 lab=clrb}
C {lab_pin.sym} 620 1070 0 0 {name=l385 lab=outn}
C {lab_pin.sym} 620 1100 0 0 {name=l386 lab=vdd}
C {sky130_stdcells/inv_1.sym} 800 1100 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1100 0 0 {name=l387 lab=clr}
C {lab_pin.sym} 840 1100 0 0 {name=l388 lab=clrb}


T {ota1, pmos input at vcmi} 1800 1250 0 0 0.25 0.25 {}
C {ota1.sym} 1800 1400 0 0 {name=x_ota}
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

T {vcm along the unit row, vcmi} 630 1290 0 0 0.2 0.2 {}
