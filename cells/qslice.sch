v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=ap}
C {ipin.sym} -400 80 0 0 {name=p2 lab=an}
C {ipin.sym} -400 120 0 0 {name=p3 lab=cp}
C {ipin.sym} -400 160 0 0 {name=p4 lab=cn}
C {ipin.sym} -400 200 0 0 {name=p5 lab=tp}
C {ipin.sym} -400 240 0 0 {name=p6 lab=tn}
C {ipin.sym} -400 280 0 0 {name=p7 lab=y2xp}
C {ipin.sym} -400 320 0 0 {name=p8 lab=y2xn}
C {ipin.sym} -400 360 0 0 {name=p9 lab=vcmq}
C {ipin.sym} -400 400 0 0 {name=p10 lab=rst}
C {ipin.sym} -400 440 0 0 {name=p11 lab=rstb}
C {ipin.sym} -400 480 0 0 {name=p12 lab=rstt}
C {ipin.sym} -400 520 0 0 {name=p13 lab=evl}
C {ipin.sym} -400 560 0 0 {name=p14 lab=evlb}
C {ipin.sym} -400 600 0 0 {name=p15 lab=strobe}
C {ipin.sym} -400 640 0 0 {name=p16 lab=pre}
C {ipin.sym} -400 680 0 0 {name=p17 lab=vbn}
C {opin.sym} -400 720 0 0 {name=p18 lab=q}
C {iopin.sym} -400 760 0 0 {name=p19 lab=vdd}
C {iopin.sym} -400 800 0 0 {name=p20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mbr_pn
L=0.15
W=0.5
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
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tp}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {threshold in reset} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mbr_pp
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
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=bp}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=tp}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mbr_nn
L=0.15
W=0.5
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
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=bn}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=tn}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mbr_np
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
C {lab_pin.sym} 620 30 0 0 {name=l13 sig_type=std_logic lab=bn}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 620 -30 0 0 {name=l15 sig_type=std_logic lab=tn}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=Mbe_pn
L=0.15
W=0.5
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
C {lab_pin.sym} 820 -30 0 0 {name=l17 sig_type=std_logic lab=bp}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=evl}
C {lab_pin.sym} 820 30 0 0 {name=l19 sig_type=std_logic lab=y2xp}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vss}
T {other path y2 in evaluation} 830 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=Mbe_pp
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
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=bp}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=evlb}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=y2xp}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mbe_nn
L=0.15
W=0.5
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
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=evl}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=y2xn}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mbe_np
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
C {lab_pin.sym} 1420 30 0 0 {name=l29 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=evlb}
C {lab_pin.sym} 1420 -30 0 0 {name=l31 sig_type=std_logic lab=y2xn}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=Ca_p model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l33 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 230 0 0 {name=l34 sig_type=std_logic lab=ap}
T {25 fF unit} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 200 0 0 {name=Cb_p model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 170 0 0 {name=l35 sig_type=std_logic lab=sp}
C {lab_pin.sym} 200 230 0 0 {name=l36 sig_type=std_logic lab=bp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 200 0 0 {name=Cc_p model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l37 sig_type=std_logic lab=sp}
C {lab_pin.sym} 400 230 0 0 {name=l38 sig_type=std_logic lab=cp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 200 0 0 {name=Mt_p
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
C {lab_pin.sym} 620 170 0 0 {name=l39 sig_type=std_logic lab=sp}
C {lab_pin.sym} 580 200 0 0 {name=l40 sig_type=std_logic lab=rstt}
C {lab_pin.sym} 620 230 0 0 {name=l41 sig_type=std_logic lab=vcmq}
C {lab_pin.sym} 620 200 0 0 {name=l42 sig_type=std_logic lab=vss}
T {top plate, opens before the bottoms} 630 240 0 0 0.2 0.2 {}
T {minimum lvt, about 59k at ss} 630 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 200 0 0 {name=Ca_n model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 170 0 0 {name=l43 sig_type=std_logic lab=sn}
C {lab_pin.sym} 800 230 0 0 {name=l44 sig_type=std_logic lab=an}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 200 0 0 {name=Cb_n model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 170 0 0 {name=l45 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1000 230 0 0 {name=l46 sig_type=std_logic lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=Cc_n model=cap_mim_m3_1 W=3.4 L=3.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 0 {name=l47 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1200 230 0 0 {name=l48 sig_type=std_logic lab=cn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=Mt_n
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
C {lab_pin.sym} 1420 170 0 0 {name=l49 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1380 200 0 0 {name=l50 sig_type=std_logic lab=rstt}
C {lab_pin.sym} 1420 230 0 0 {name=l51 sig_type=std_logic lab=vcmq}
C {lab_pin.sym} 1420 200 0 0 {name=l52 sig_type=std_logic lab=vss}
T {matches mt_p} 1430 240 0 0 0.2 0.2 {}
C {comparator.sym} 1600 200 0 0 {name=x1}
C {lab_pin.sym} 1560 200 0 0 {name=l53 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1640 210 0 0 {name=l54 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1560 220 0 0 {name=l55 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1640 230 0 0 {name=l69 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1560 240 0 0 {name=l70 sig_type=std_logic lab=vcmq}
C {lab_pin.sym} 1640 250 0 0 {name=l56 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1560 260 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1640 270 0 0 {name=l58 sig_type=std_logic lab=q}
C {lab_pin.sym} 1560 280 0 0 {name=l59 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1640 290 0 0 {name=l60 sig_type=std_logic lab=vss}
T {offset stored through the reset slot} 1630 320 0 0 0.2 0.2 {}
C {capa.sym} 0 400 0 0 {name=cw1 value=2f m=1}
C {lab_pin.sym} 0 370 0 0 {name=l61 sig_type=std_logic lab=sp}
C {lab_pin.sym} 0 430 0 0 {name=l62 sig_type=std_logic lab=vss}
T {summing node wiring} 30 440 0 0 0.2 0.2 {}
C {capa.sym} 200 400 0 0 {name=cw2 value=2f m=1}
C {lab_pin.sym} 200 370 0 0 {name=l63 sig_type=std_logic lab=sn}
C {lab_pin.sym} 200 430 0 0 {name=l64 sig_type=std_logic lab=vss}
C {capa.sym} 400 400 0 0 {name=cw3 value=1f m=1}
C {lab_pin.sym} 400 370 0 0 {name=l65 sig_type=std_logic lab=bp}
C {lab_pin.sym} 400 430 0 0 {name=l66 sig_type=std_logic lab=vss}
T {b plate wiring} 430 440 0 0 0.2 0.2 {}
C {capa.sym} 600 400 0 0 {name=cw4 value=1f m=1}
C {lab_pin.sym} 600 370 0 0 {name=l67 sig_type=std_logic lab=bn}
C {lab_pin.sym} 600 430 0 0 {name=l68 sig_type=std_logic lab=vss}
T {The top-plate switches are lvt. A standard nfet at vcmq reads about 0.9 MOhm at ss and 0 C, so a DAC2 step of the other path was} 0 500 0 0 0.2 0.2 {}
T {still on the summing nodes when the preamplifier stored its offset, and the comparator kept it. The minimum width keeps the charge} 0 520 0 0 0.2 0.2 {}
T {and clock feedthrough that the summing nodes store at the release small, and the load on rstt as it was.} 0 540 0 0 0.2 0.2 {}
