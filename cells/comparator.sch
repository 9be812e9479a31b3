v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 80 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 120 0 0 {name=p3 lab=en}
C {ipin.sym} -400 160 0 0 {name=p4 lab=az}
C {ipin.sym} -400 200 0 0 {name=p5 lab=vcm}
C {ipin.sym} -400 240 0 0 {name=p6 lab=strobe}
C {ipin.sym} -400 280 0 0 {name=p7 lab=vbn}
C {opin.sym} -400 320 0 0 {name=p8 lab=q}
C {iopin.sym} -400 360 0 0 {name=p9 lab=vdd}
C {iopin.sym} -400 400 0 0 {name=p10 lab=vss}
T {preamplifier} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=3
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=pn}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=ps}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {small, as its offset is stored and alpha rises} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
L=3
W=3
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=pp}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=ps}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {matches m1} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=ps}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=en}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=pt}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {enable, minimum length} 430 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M29
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=ps}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=az}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=pt}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
T {matches m3} 630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M4
L=4
W=1.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=pt}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {about 100 nA, the budget of one preamplifier} 830 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M5
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=pn}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {diode, one of three equal units} 1030 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M6
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 30 0 0 {name=l25 sig_type=std_logic lab=pp}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=pp}
C {lab_pin.sym} 1220 -30 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {matches m5} 1230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M7
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 30 0 0 {name=l29 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=pp}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {cross-coupled, one of two units} 1430 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M8
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 0 {name=l33 sig_type=std_logic lab=pp}
C {lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1620 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {matches m7} 1630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M32
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 0 {name=l200 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1780 0 0 0 {name=l201 sig_type=std_logic lab=pn}
C {lab_pin.sym} 1820 -30 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 0 0 0 {name=l203 sig_type=std_logic lab=vdd}
T {diode unit} 1830 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M33
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 30 0 0 {name=l204 sig_type=std_logic lab=pp}
C {lab_pin.sym} 1980 0 0 0 {name=l205 sig_type=std_logic lab=pp}
C {lab_pin.sym} 2020 -30 0 0 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 0 0 0 {name=l207 sig_type=std_logic lab=vdd}
T {diode unit} 2030 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=M34
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 30 0 0 {name=l208 sig_type=std_logic lab=pn}
C {lab_pin.sym} 2180 0 0 0 {name=l209 sig_type=std_logic lab=pn}
C {lab_pin.sym} 2220 -30 0 0 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 0 0 0 {name=l211 sig_type=std_logic lab=vdd}
T {diode unit} 2230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M35
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 30 0 0 {name=l212 sig_type=std_logic lab=pp}
C {lab_pin.sym} 2380 0 0 0 {name=l213 sig_type=std_logic lab=pp}
C {lab_pin.sym} 2420 -30 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l215 sig_type=std_logic lab=vdd}
T {diode unit} 2430 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M36
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 30 0 0 {name=l216 sig_type=std_logic lab=pn}
C {lab_pin.sym} 2580 0 0 0 {name=l217 sig_type=std_logic lab=pp}
C {lab_pin.sym} 2620 -30 0 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l219 sig_type=std_logic lab=vdd}
T {cross-coupled unit} 2630 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M37
L=8
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 30 0 0 {name=l220 sig_type=std_logic lab=pp}
C {lab_pin.sym} 2780 0 0 0 {name=l221 sig_type=std_logic lab=pn}
C {lab_pin.sym} 2820 -30 0 0 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 0 0 0 {name=l223 sig_type=std_logic lab=vdd}
T {cross-coupled unit} 2830 40 0 0 0.2 0.2 {}
T {Every load is the same 0.42/8 unit, three as diodes and two cross-coupled on each side, so the positive} 1000 -100 0 0 0.2 0.2 {}
T {feedback is 2/3 of the diode gm by count. The kit gives a narrow pfet more current per width, and a} 1000 -80 0 0 0.2 0.2 {}
T {0.6 um cross device against a 1 um diode behaved as a ratio close to one.} 1000 -60 0 0 0.2 0.2 {}
T {the preamplifier is biased by en or az, so it has settled well before the stores open} 0 80 0 0 0.2 0.2 {}
T {offset storage} 0 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l37 sig_type=std_logic lab=ga}
C {lab_pin.sym} 0 230 0 0 {name=l38 sig_type=std_logic lab=pp}
T {about 4x the strongarm gate} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l39 sig_type=std_logic lab=gb}
C {lab_pin.sym} 200 230 0 0 {name=l40 sig_type=std_logic lab=pn}
T {matches c3} 230 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 200 0 0 {name=M30
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 170 0 0 {name=l41 sig_type=std_logic lab=ga}
C {lab_pin.sym} 380 200 0 0 {name=l42 sig_type=std_logic lab=az}
C {lab_pin.sym} 420 230 0 0 {name=l43 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 420 200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {minimum, small charge on c3} 430 240 0 0 0.2 0.2 {}
T {lvt, as a standard nfet at vcm reads about 0.9 MOhm at ss and 0 C} 430 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=M31
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 170 0 0 {name=l45 sig_type=std_logic lab=gb}
C {lab_pin.sym} 580 200 0 0 {name=l46 sig_type=std_logic lab=az}
C {lab_pin.sym} 620 230 0 0 {name=l47 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 620 200 0 0 {name=l48 sig_type=std_logic lab=vss}
T {matches m30} 630 240 0 0 0.2 0.2 {}
T {strongarm} 0 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 0 {name=l49 sig_type=std_logic lab=st}
C {lab_pin.sym} -20 400 0 0 {name=l50 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 20 430 0 0 {name=l51 sig_type=std_logic lab=sc}
C {lab_pin.sym} 20 400 0 0 {name=l52 sig_type=std_logic lab=vss}
T {strobe, minimum length} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M28
L=0.5
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 370 0 0 {name=l53 sig_type=std_logic lab=sc}
C {lab_pin.sym} 180 400 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 430 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 400 0 0 {name=l56 sig_type=std_logic lab=vss}
T {about 1 uA tail, so the decision spans many time steps} 230 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=M10
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 420 370 0 0 {name=l57 sig_type=std_logic lab=xa}
C {lab_pin.sym} 380 400 0 0 {name=l58 sig_type=std_logic lab=ga}
C {lab_pin.sym} 420 430 0 0 {name=l59 sig_type=std_logic lab=st}
C {lab_pin.sym} 420 400 0 0 {name=l60 sig_type=std_logic lab=vss}
T {lvt for speed at ss, area for offset} 430 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=M11
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 0 {name=l61 sig_type=std_logic lab=xb}
C {lab_pin.sym} 580 400 0 0 {name=l62 sig_type=std_logic lab=gb}
C {lab_pin.sym} 620 430 0 0 {name=l63 sig_type=std_logic lab=st}
C {lab_pin.sym} 620 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {matches m10} 630 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M12
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 370 0 0 {name=l65 sig_type=std_logic lab=oa}
C {lab_pin.sym} 780 400 0 0 {name=l66 sig_type=std_logic lab=ob}
C {lab_pin.sym} 820 430 0 0 {name=l67 sig_type=std_logic lab=xa}
C {lab_pin.sym} 820 400 0 0 {name=l68 sig_type=std_logic lab=vss}
T {minimum latch} 830 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=M13
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 370 0 0 {name=l69 sig_type=std_logic lab=ob}
C {lab_pin.sym} 980 400 0 0 {name=l70 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1020 430 0 0 {name=l71 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1020 400 0 0 {name=l72 sig_type=std_logic lab=vss}
T {matches m12} 1030 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=M14
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 430 0 0 {name=l73 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1180 400 0 0 {name=l74 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1220 370 0 0 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
T {minimum latch} 1230 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=M15
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 430 0 0 {name=l77 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1380 400 0 0 {name=l78 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1420 370 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 400 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {matches m14} 1430 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M16
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 430 0 0 {name=l81 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1580 400 0 0 {name=l82 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1620 370 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 400 0 0 {name=l84 sig_type=std_logic lab=vdd}
T {minimum precharge} 1630 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 400 0 0 {name=M17
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 430 0 0 {name=l85 sig_type=std_logic lab=ob}
C {lab_pin.sym} 1780 400 0 0 {name=l86 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1820 370 0 0 {name=l87 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 400 0 0 {name=l88 sig_type=std_logic lab=vdd}
T {minimum precharge} 1830 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=M18
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 430 0 0 {name=l89 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1980 400 0 0 {name=l90 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 2020 370 0 0 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 400 0 0 {name=l92 sig_type=std_logic lab=vdd}
T {minimum precharge} 2030 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=M19
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 430 0 0 {name=l93 sig_type=std_logic lab=xb}
C {lab_pin.sym} 2180 400 0 0 {name=l94 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 2220 370 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2220 400 0 0 {name=l96 sig_type=std_logic lab=vdd}
T {minimum precharge} 2230 440 0 0 0.2 0.2 {}
T {sr latch} 0 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M20
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 630 0 0 {name=l97 sig_type=std_logic lab=q}
C {lab_pin.sym} -20 600 0 0 {name=l98 sig_type=std_logic lab=oab}
C {lab_pin.sym} 20 570 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 600 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {minimum set} 30 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=M21
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 630 0 0 {name=l101 sig_type=std_logic lab=q}
C {lab_pin.sym} 180 600 0 0 {name=l102 sig_type=std_logic lab=qb}
C {lab_pin.sym} 220 570 0 0 {name=l103 sig_type=std_logic lab=kp}
C {lab_pin.sym} 220 600 0 0 {name=l104 sig_type=std_logic lab=vdd}
T {keeper} 230 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M22
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l105 sig_type=std_logic lab=q}
C {lab_pin.sym} 380 600 0 0 {name=l106 sig_type=std_logic lab=obn}
C {lab_pin.sym} 420 630 0 0 {name=l107 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l108 sig_type=std_logic lab=vss}
T {minimum reset} 430 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=M23
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l109 sig_type=std_logic lab=q}
C {lab_pin.sym} 580 600 0 0 {name=l110 sig_type=std_logic lab=qb}
C {lab_pin.sym} 620 630 0 0 {name=l111 sig_type=std_logic lab=kn}
C {lab_pin.sym} 620 600 0 0 {name=l112 sig_type=std_logic lab=vss}
T {keeper} 630 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M24
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 0 {name=l113 sig_type=std_logic lab=qb}
C {lab_pin.sym} 780 600 0 0 {name=l114 sig_type=std_logic lab=obb}
C {lab_pin.sym} 820 570 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l116 sig_type=std_logic lab=vdd}
T {minimum set} 830 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M25
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1020 630 0 0 {name=l117 sig_type=std_logic lab=qb}
C {lab_pin.sym} 980 600 0 0 {name=l118 sig_type=std_logic lab=q}
C {lab_pin.sym} 1020 570 0 0 {name=l119 sig_type=std_logic lab=kp}
C {lab_pin.sym} 1020 600 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {keeper} 1030 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M26
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 0 {name=l121 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1180 600 0 0 {name=l122 sig_type=std_logic lab=oan}
C {lab_pin.sym} 1220 630 0 0 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l124 sig_type=std_logic lab=vss}
T {minimum reset} 1230 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=M27
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 570 0 0 {name=l125 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1380 600 0 0 {name=l126 sig_type=std_logic lab=q}
C {lab_pin.sym} 1420 630 0 0 {name=l127 sig_type=std_logic lab=kn}
C {lab_pin.sym} 1420 600 0 0 {name=l128 sig_type=std_logic lab=vss}
T {keeper} 1430 640 0 0 0.2 0.2 {}
T {Each side is set and reset through two inverters from the strongarm outputs, so that q rises exactly when qb falls,} 0 700 0 0 0.2 0.2 {}
T {and is held only by a keeper limited to about 25 nA.} 0 720 0 0 0.2 0.2 {}
T {A full-strength latch could swap within one long solver step, and did at the end of the reset slot. The keepers cannot move q or qb} 0 740 0 0 0.2 0.2 {}
T {by more than 0.2 V in a 0.4 us step, and still hold them at 10x the leakage of the set devices at ff and 70 C.} 0 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 840 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 810 0 0 {name=l129 sig_type=std_logic lab=q}
C {lab_pin.sym} 0 870 0 0 {name=l130 sig_type=std_logic lab=vss}
T {one mim unit} 30 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 840 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 810 0 0 {name=l131 sig_type=std_logic lab=qb}
C {lab_pin.sym} 200 870 0 0 {name=l132 sig_type=std_logic lab=vss}
T {matches c1} 230 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 840 0 0 {name=C5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 810 0 0 {name=l230 sig_type=std_logic lab=oa}
C {lab_pin.sym} 400 870 0 0 {name=l231 sig_type=std_logic lab=vss}
T {slows the strongarm regeneration} 430 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 840 0 0 {name=C6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 810 0 0 {name=l232 sig_type=std_logic lab=ob}
C {lab_pin.sym} 600 870 0 0 {name=l233 sig_type=std_logic lab=vss}
T {matches c5} 630 880 0 0 0.2 0.2 {}
T {With the StrongARM inputs floating on C3 and C4, a regeneration of a few nanoseconds was crossed in one solver step at trtol 7,} 400 920 0 0 0.2 0.2 {}
T {and comparators decided against up to 0.2 V at their latch inputs. C5 and C6 stretch it to about 45 ns, well inside the strobe.} 400 940 0 0 0.2 0.2 {}
T {estimated wire loads} 0 970 0 0 0.2 0.2 {}
C {capa.sym} 0 1060 0 0 {name=cw1 value=2f m=1}
C {lab_pin.sym} 0 1030 0 0 {name=l133 sig_type=std_logic lab=pn}
C {lab_pin.sym} 0 1090 0 0 {name=l134 sig_type=std_logic lab=vss}
C {capa.sym} 200 1060 0 0 {name=cw2 value=2f m=1}
C {lab_pin.sym} 200 1030 0 0 {name=l135 sig_type=std_logic lab=pp}
C {lab_pin.sym} 200 1090 0 0 {name=l136 sig_type=std_logic lab=vss}
C {capa.sym} 400 1060 0 0 {name=cw3 value=1f m=1}
C {lab_pin.sym} 400 1030 0 0 {name=l137 sig_type=std_logic lab=ga}
C {lab_pin.sym} 400 1090 0 0 {name=l138 sig_type=std_logic lab=vss}
C {capa.sym} 600 1060 0 0 {name=cw4 value=1f m=1}
C {lab_pin.sym} 600 1030 0 0 {name=l139 sig_type=std_logic lab=gb}
C {lab_pin.sym} 600 1090 0 0 {name=l140 sig_type=std_logic lab=vss}
C {capa.sym} 800 1060 0 0 {name=cw5 value=1f m=1}
C {lab_pin.sym} 800 1030 0 0 {name=l141 sig_type=std_logic lab=ps}
C {lab_pin.sym} 800 1090 0 0 {name=l142 sig_type=std_logic lab=vss}
C {capa.sym} 1000 1060 0 0 {name=cw6 value=0.5f m=1}
C {lab_pin.sym} 1000 1030 0 0 {name=l143 sig_type=std_logic lab=pt}
C {lab_pin.sym} 1000 1090 0 0 {name=l144 sig_type=std_logic lab=vss}
C {capa.sym} 1200 1060 0 0 {name=cw7 value=1f m=1}
C {lab_pin.sym} 1200 1030 0 0 {name=l145 sig_type=std_logic lab=st}
C {lab_pin.sym} 1200 1090 0 0 {name=l146 sig_type=std_logic lab=vss}
C {capa.sym} 1400 1060 0 0 {name=cw8 value=0.5f m=1}
C {lab_pin.sym} 1400 1030 0 0 {name=l147 sig_type=std_logic lab=sc}
C {lab_pin.sym} 1400 1090 0 0 {name=l148 sig_type=std_logic lab=vss}
C {capa.sym} 1600 1060 0 0 {name=cw9 value=1f m=1}
C {lab_pin.sym} 1600 1030 0 0 {name=l149 sig_type=std_logic lab=xa}
C {lab_pin.sym} 1600 1090 0 0 {name=l150 sig_type=std_logic lab=vss}
C {capa.sym} 1800 1060 0 0 {name=cw10 value=1f m=1}
C {lab_pin.sym} 1800 1030 0 0 {name=l151 sig_type=std_logic lab=xb}
C {lab_pin.sym} 1800 1090 0 0 {name=l152 sig_type=std_logic lab=vss}
C {capa.sym} 2000 1060 0 0 {name=cw11 value=1f m=1}
C {lab_pin.sym} 2000 1030 0 0 {name=l153 sig_type=std_logic lab=oa}
C {lab_pin.sym} 2000 1090 0 0 {name=l154 sig_type=std_logic lab=vss}
C {capa.sym} 2200 1060 0 0 {name=cw12 value=1f m=1}
C {lab_pin.sym} 2200 1030 0 0 {name=l155 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2200 1090 0 0 {name=l156 sig_type=std_logic lab=vss}
C {capa.sym} 2400 1060 0 0 {name=cw13 value=1f m=1}
C {lab_pin.sym} 2400 1030 0 0 {name=l157 sig_type=std_logic lab=qb}
C {lab_pin.sym} 2400 1090 0 0 {name=l158 sig_type=std_logic lab=vss}
C {capa.sym} 2600 1060 0 0 {name=cw14 value=0.5f m=1}
C {lab_pin.sym} 2600 1030 0 0 {name=l159 sig_type=std_logic lab=kn}
C {lab_pin.sym} 2600 1090 0 0 {name=l160 sig_type=std_logic lab=vss}
C {capa.sym} 2800 1060 0 0 {name=cw15 value=0.5f m=1}
C {lab_pin.sym} 2800 1030 0 0 {name=l161 sig_type=std_logic lab=kp}
C {lab_pin.sym} 2800 1090 0 0 {name=l162 sig_type=std_logic lab=vss}
T {output inverters, limiters and their bias} 1600 530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=M38
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 570 0 0 {name=l240 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 600 0 0 {name=l241 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1620 630 0 0 {name=l242 sig_type=std_logic lab=oan}
C {lab_pin.sym} 1620 600 0 0 {name=l243 sig_type=std_logic lab=vdd}
T {minimum inverter} 1630 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=M39
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 570 0 0 {name=l244 sig_type=std_logic lab=oan}
C {lab_pin.sym} 1780 600 0 0 {name=l245 sig_type=std_logic lab=oa}
C {lab_pin.sym} 1820 630 0 0 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 600 0 0 {name=l247 sig_type=std_logic lab=vss}
T {matches m38} 1830 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M40
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 570 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l249 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2020 630 0 0 {name=l250 sig_type=std_logic lab=obn}
C {lab_pin.sym} 2020 600 0 0 {name=l251 sig_type=std_logic lab=vdd}
T {minimum inverter} 2030 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 600 0 0 {name=M41
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 570 0 0 {name=l252 sig_type=std_logic lab=obn}
C {lab_pin.sym} 2180 600 0 0 {name=l253 sig_type=std_logic lab=ob}
C {lab_pin.sym} 2220 630 0 0 {name=l254 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 600 0 0 {name=l255 sig_type=std_logic lab=vss}
T {matches m40} 2230 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 600 0 0 {name=M42
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 570 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 600 0 0 {name=l257 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2420 630 0 0 {name=l258 sig_type=std_logic lab=kp}
C {lab_pin.sym} 2420 600 0 0 {name=l259 sig_type=std_logic lab=vdd}
T {keeper limiter} 2430 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 600 0 0 {name=M43
L=12
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2620 570 0 0 {name=l260 sig_type=std_logic lab=kn}
C {lab_pin.sym} 2580 600 0 0 {name=l261 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2620 630 0 0 {name=l262 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 600 0 0 {name=l263 sig_type=std_logic lab=vss}
T {keeper limiter, about 25 nA} 2630 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 600 0 0 {name=M44
L=12
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2820 570 0 0 {name=l264 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 2780 600 0 0 {name=l265 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2820 630 0 0 {name=l266 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 600 0 0 {name=l267 sig_type=std_logic lab=vss}
T {matches m43} 2830 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=M45
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 570 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 600 0 0 {name=l269 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3020 630 0 0 {name=l270 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3020 600 0 0 {name=l271 sig_type=std_logic lab=vdd}
T {diode} 3030 640 0 0 0.2 0.2 {}
C {capa.sym} 3000 1060 0 0 {name=cw16 value=0.5f m=1}
C {lab_pin.sym} 3000 1030 0 0 {name=l272 sig_type=std_logic lab=oan}
C {lab_pin.sym} 3000 1090 0 0 {name=l273 sig_type=std_logic lab=vss}
C {capa.sym} 3200 1060 0 0 {name=cw17 value=0.5f m=1}
C {lab_pin.sym} 3200 1030 0 0 {name=l274 sig_type=std_logic lab=obn}
C {lab_pin.sym} 3200 1090 0 0 {name=l275 sig_type=std_logic lab=vss}
C {capa.sym} 3400 1060 0 0 {name=cw18 value=0.5f m=1}
C {lab_pin.sym} 3400 1030 0 0 {name=l276 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 3400 1090 0 0 {name=l277 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=M46
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1620 770 0 0 {name=l278 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1580 800 0 0 {name=l279 sig_type=std_logic lab=oan}
C {lab_pin.sym} 1620 830 0 0 {name=l280 sig_type=std_logic lab=oab}
C {lab_pin.sym} 1620 800 0 0 {name=l281 sig_type=std_logic lab=vdd}
T {minimum inverter} 1630 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=M47
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 770 0 0 {name=l282 sig_type=std_logic lab=oab}
C {lab_pin.sym} 1780 800 0 0 {name=l283 sig_type=std_logic lab=oan}
C {lab_pin.sym} 1820 830 0 0 {name=l284 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 800 0 0 {name=l285 sig_type=std_logic lab=vss}
T {matches m46} 1830 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 800 0 0 {name=M48
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2020 770 0 0 {name=l286 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 800 0 0 {name=l287 sig_type=std_logic lab=obn}
C {lab_pin.sym} 2020 830 0 0 {name=l288 sig_type=std_logic lab=obb}
C {lab_pin.sym} 2020 800 0 0 {name=l289 sig_type=std_logic lab=vdd}
T {minimum inverter} 2030 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 800 0 0 {name=M49
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2220 770 0 0 {name=l290 sig_type=std_logic lab=obb}
C {lab_pin.sym} 2180 800 0 0 {name=l291 sig_type=std_logic lab=obn}
C {lab_pin.sym} 2220 830 0 0 {name=l292 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 800 0 0 {name=l293 sig_type=std_logic lab=vss}
T {matches m48} 2230 840 0 0 0.2 0.2 {}
C {capa.sym} 3600 1060 0 0 {name=cw19 value=0.5f m=1}
C {lab_pin.sym} 3600 1030 0 0 {name=l294 sig_type=std_logic lab=oab}
C {lab_pin.sym} 3600 1090 0 0 {name=l295 sig_type=std_logic lab=vss}
C {capa.sym} 3800 1060 0 0 {name=cw20 value=0.5f m=1}
C {lab_pin.sym} 3800 1030 0 0 {name=l296 sig_type=std_logic lab=obb}
C {lab_pin.sym} 3800 1090 0 0 {name=l297 sig_type=std_logic lab=vss}
