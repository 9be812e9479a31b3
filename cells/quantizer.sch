v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 40 0 0 {name=p1 lab=y1p}
C {ipin.sym} -400 80 0 0 {name=p2 lab=y1n}
C {ipin.sym} -400 120 0 0 {name=p3 lab=y2p}
C {ipin.sym} -400 160 0 0 {name=p4 lab=y2n}
C {ipin.sym} -400 200 0 0 {name=p5 lab=y2xp}
C {ipin.sym} -400 240 0 0 {name=p6 lab=y2xn}
C {ipin.sym} -400 280 0 0 {name=p7 lab=dacxp}
C {ipin.sym} -400 320 0 0 {name=p8 lab=dacxn}
C {ipin.sym} -400 360 0 0 {name=p9 lab=t1p}
C {ipin.sym} -400 400 0 0 {name=p10 lab=t1n}
C {ipin.sym} -400 440 0 0 {name=p11 lab=t2p}
C {ipin.sym} -400 480 0 0 {name=p12 lab=t2n}
C {ipin.sym} -400 520 0 0 {name=p13 lab=t3p}
C {ipin.sym} -400 560 0 0 {name=p14 lab=t3n}
C {ipin.sym} -400 600 0 0 {name=p15 lab=t4p}
C {ipin.sym} -400 640 0 0 {name=p16 lab=t4n}
C {ipin.sym} -400 680 0 0 {name=p17 lab=t5p}
C {ipin.sym} -400 720 0 0 {name=p18 lab=t5n}
C {ipin.sym} -400 760 0 0 {name=p19 lab=t6p}
C {ipin.sym} -400 800 0 0 {name=p20 lab=t6n}
C {ipin.sym} -400 840 0 0 {name=p21 lab=t7p}
C {ipin.sym} -400 880 0 0 {name=p22 lab=t7n}
C {ipin.sym} -400 920 0 0 {name=p23 lab=vcmq}
C {ipin.sym} -400 960 0 0 {name=p24 lab=rst}
C {ipin.sym} -400 1000 0 0 {name=p25 lab=rstb}
C {ipin.sym} -400 1040 0 0 {name=p26 lab=rstt}
C {ipin.sym} -400 1080 0 0 {name=p27 lab=evl}
C {ipin.sym} -400 1120 0 0 {name=p28 lab=evlb}
C {ipin.sym} -400 1160 0 0 {name=p29 lab=strobe}
C {ipin.sym} -600 1200 0 0 {name=p99 lab=pre}
C {iopin.sym} -400 1200 0 0 {name=p30 lab=ibias}
C {opin.sym} -400 1240 0 0 {name=p31 lab=q1}
C {opin.sym} -400 1280 0 0 {name=p32 lab=q2}
C {opin.sym} -400 1320 0 0 {name=p33 lab=q3}
C {opin.sym} -400 1360 0 0 {name=p34 lab=q4}
C {opin.sym} -400 1400 0 0 {name=p35 lab=q5}
C {opin.sym} -400 1440 0 0 {name=p36 lab=q6}
C {opin.sym} -400 1480 0 0 {name=p37 lab=q7}
C {iopin.sym} -400 1520 0 0 {name=p38 lab=vdd}
C {iopin.sym} -400 1560 0 0 {name=p39 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mb1
L=4
W=5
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
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {100 nA in} 30 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=Mb2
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
C {lab_pin.sym} 220 30 0 0 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 -30 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {20 nA to the nfet diode} 230 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Mb3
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -30 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 420 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {preamplifier tails are twice this diode} 430 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mar_pn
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
C {lab_pin.sym} 20 170 0 0 {name=l13 sig_type=std_logic lab=ap}
C {lab_pin.sym} -20 200 0 0 {name=l14 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 230 0 0 {name=l15 sig_type=std_logic lab=y2p}
C {lab_pin.sym} 20 200 0 0 {name=l16 sig_type=std_logic lab=vss}
T {own y2 in reset} 30 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=Mar_pp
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
C {lab_pin.sym} 220 230 0 0 {name=l17 sig_type=std_logic lab=ap}
C {lab_pin.sym} 180 200 0 0 {name=l18 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 170 0 0 {name=l19 sig_type=std_logic lab=y2p}
C {lab_pin.sym} 220 200 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Mar_nn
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
C {lab_pin.sym} 420 170 0 0 {name=l21 sig_type=std_logic lab=an}
C {lab_pin.sym} 380 200 0 0 {name=l22 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 230 0 0 {name=l23 sig_type=std_logic lab=y2n}
C {lab_pin.sym} 420 200 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=Mar_np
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
C {lab_pin.sym} 620 230 0 0 {name=l25 sig_type=std_logic lab=an}
C {lab_pin.sym} 580 200 0 0 {name=l26 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 620 170 0 0 {name=l27 sig_type=std_logic lab=y2n}
C {lab_pin.sym} 620 200 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=Mae_pn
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
C {lab_pin.sym} 820 170 0 0 {name=l29 sig_type=std_logic lab=ap}
C {lab_pin.sym} 780 200 0 0 {name=l30 sig_type=std_logic lab=evl}
C {lab_pin.sym} 820 230 0 0 {name=l31 sig_type=std_logic lab=y1p}
C {lab_pin.sym} 820 200 0 0 {name=l32 sig_type=std_logic lab=vss}
T {own y1 in evaluation} 830 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=Mae_pp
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
C {lab_pin.sym} 1020 230 0 0 {name=l33 sig_type=std_logic lab=ap}
C {lab_pin.sym} 980 200 0 0 {name=l34 sig_type=std_logic lab=evlb}
C {lab_pin.sym} 1020 170 0 0 {name=l35 sig_type=std_logic lab=y1p}
C {lab_pin.sym} 1020 200 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=Mae_nn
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
C {lab_pin.sym} 1220 170 0 0 {name=l37 sig_type=std_logic lab=an}
C {lab_pin.sym} 1180 200 0 0 {name=l38 sig_type=std_logic lab=evl}
C {lab_pin.sym} 1220 230 0 0 {name=l39 sig_type=std_logic lab=y1n}
C {lab_pin.sym} 1220 200 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=Mae_np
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
C {lab_pin.sym} 1420 230 0 0 {name=l41 sig_type=std_logic lab=an}
C {lab_pin.sym} 1380 200 0 0 {name=l42 sig_type=std_logic lab=evlb}
C {lab_pin.sym} 1420 170 0 0 {name=l43 sig_type=std_logic lab=y1n}
C {lab_pin.sym} 1420 200 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Mcr_pn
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
C {lab_pin.sym} 20 370 0 0 {name=l45 sig_type=std_logic lab=cp}
C {lab_pin.sym} -20 400 0 0 {name=l46 sig_type=std_logic lab=rst}
C {lab_pin.sym} 20 430 0 0 {name=l47 sig_type=std_logic lab=dacxp}
C {lab_pin.sym} 20 400 0 0 {name=l48 sig_type=std_logic lab=vss}
T {other path dac2 in reset} 30 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=Mcr_pp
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
C {lab_pin.sym} 220 430 0 0 {name=l49 sig_type=std_logic lab=cp}
C {lab_pin.sym} 180 400 0 0 {name=l50 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 220 370 0 0 {name=l51 sig_type=std_logic lab=dacxp}
C {lab_pin.sym} 220 400 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=Mcr_nn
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
C {lab_pin.sym} 420 370 0 0 {name=l53 sig_type=std_logic lab=cn}
C {lab_pin.sym} 380 400 0 0 {name=l54 sig_type=std_logic lab=rst}
C {lab_pin.sym} 420 430 0 0 {name=l55 sig_type=std_logic lab=dacxn}
C {lab_pin.sym} 420 400 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=Mcr_np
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
C {lab_pin.sym} 620 430 0 0 {name=l57 sig_type=std_logic lab=cn}
C {lab_pin.sym} 580 400 0 0 {name=l58 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 620 370 0 0 {name=l59 sig_type=std_logic lab=dacxn}
C {lab_pin.sym} 620 400 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=Mce_pn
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
C {lab_pin.sym} 820 370 0 0 {name=l61 sig_type=std_logic lab=cp}
C {lab_pin.sym} 780 400 0 0 {name=l62 sig_type=std_logic lab=evl}
C {lab_pin.sym} 820 430 0 0 {name=l63 sig_type=std_logic lab=y2xp}
C {lab_pin.sym} 820 400 0 0 {name=l64 sig_type=std_logic lab=vss}
T {other path y2 in evaluation} 830 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=Mce_pp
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
C {lab_pin.sym} 1020 430 0 0 {name=l65 sig_type=std_logic lab=cp}
C {lab_pin.sym} 980 400 0 0 {name=l66 sig_type=std_logic lab=evlb}
C {lab_pin.sym} 1020 370 0 0 {name=l67 sig_type=std_logic lab=y2xp}
C {lab_pin.sym} 1020 400 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=Mce_nn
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
C {lab_pin.sym} 1220 370 0 0 {name=l69 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1180 400 0 0 {name=l70 sig_type=std_logic lab=evl}
C {lab_pin.sym} 1220 430 0 0 {name=l71 sig_type=std_logic lab=y2xn}
C {lab_pin.sym} 1220 400 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=Mce_np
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
C {lab_pin.sym} 1420 430 0 0 {name=l73 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1380 400 0 0 {name=l74 sig_type=std_logic lab=evlb}
C {lab_pin.sym} 1420 370 0 0 {name=l75 sig_type=std_logic lab=y2xn}
C {lab_pin.sym} 1420 400 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {qslice.sym} 0 600 0 0 {name=x1}
C {lab_pin.sym} -40 600 0 0 {name=l77 sig_type=std_logic lab=ap}
C {lab_pin.sym} 40 610 0 0 {name=l78 sig_type=std_logic lab=an}
C {lab_pin.sym} -40 620 0 0 {name=l79 sig_type=std_logic lab=cp}
C {lab_pin.sym} 40 630 0 0 {name=l80 sig_type=std_logic lab=cn}
C {lab_pin.sym} -40 640 0 0 {name=l81 sig_type=std_logic lab=t1p}
C {lab_pin.sym} 40 650 0 0 {name=l82 sig_type=std_logic lab=t1n}
C {lab_pin.sym} -40 660 0 0 {name=l83 sig_type=std_logic lab=y2xp}
C {lab_pin.sym} 40 670 0 0 {name=l84 sig_type=std_logic lab=y2xn}
C {lab_pin.sym} -40 680 0 0 {name=l85 sig_type=std_logic lab=vcmq}
C {lab_pin.sym} 40 690 0 0 {name=l86 sig_type=std_logic lab=rst}
C {lab_pin.sym} -40 700 0 0 {name=l87 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 40 710 0 0 {name=l88 sig_type=std_logic lab=rstt}
C {lab_pin.sym} -40 720 0 0 {name=l89 sig_type=std_logic lab=evl}
C {lab_pin.sym} 40 730 0 0 {name=l90 sig_type=std_logic lab=evlb}
C {lab_pin.sym} -40 740 0 0 {name=l91 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 40 750 0 0 {name=l92 sig_type=std_logic lab=pre}
C {lab_pin.sym} -40 760 0 0 {name=l93 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 40 770 0 0 {name=l94 sig_type=std_logic lab=q1}
C {lab_pin.sym} -40 780 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 40 790 0 0 {name=l96 sig_type=std_logic lab=vss}
C {qslice.sym} 300 600 0 0 {name=x2}
C {lab_pin.sym} 260 600 0 0 {name=l97 sig_type=std_logic lab=ap}
C {lab_pin.sym} 340 610 0 0 {name=l98 sig_type=std_logic lab=an}
C {lab_pin.sym} 260 620 0 0 {name=l99 sig_type=std_logic lab=cp}
C {lab_pin.sym} 340 630 0 0 {name=l100 sig_type=std_logic lab=cn}
C {lab_pin.sym} 260 640 0 0 {name=l101 sig_type=std_logic lab=t2p}
C {lab_pin.sym} 340 650 0 0 {name=l102 sig_type=std_logic lab=t2n}
C {lab_pin.sym} 260 660 0 0 {name=l103 sig_type=std_logic lab=y2xp}
C {lab_pin.sym} 340 670 0 0 {name=l104 sig_type=std_logic lab=y2xn}
C {lab_pin.sym} 260 680 0 0 {name=l105 sig_type=std_logic lab=vcmq}
C {lab_pin.sym} 340 690 0 0 {name=l106 sig_type=std_logic lab=rst}
C {lab_pin.sym} 260 700 0 0 {name=l107 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 340 710 0 0 {name=l108 sig_type=std_logic lab=rstt}
C {lab_pin.sym} 260 720 0 0 {name=l109 sig_type=std_logic lab=evl}
C {lab_pin.sym} 340 730 0 0 {name=l110 sig_type=std_logic lab=evlb}
C {lab_pin.sym} 260 740 0 0 {name=l111 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 340 750 0 0 {name=l112 sig_type=std_logic lab=pre}
C {lab_pin.sym} 260 760 0 0 {name=l113 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 340 770 0 0 {name=l114 sig_type=std_logic lab=q2}
C {lab_pin.sym} 260 780 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 790 0 0 {name=l116 sig_type=std_logic lab=vss}
C {qslice.sym} 600 600 0 0 {name=x3}
C {lab_pin.sym} 560 600 0 0 {name=l117 sig_type=std_logic lab=ap}
C {lab_pin.sym} 640 610 0 0 {name=l118 sig_type=std_logic lab=an}
C {lab_pin.sym} 560 620 0 0 {name=l119 sig_type=std_logic lab=cp}
C {lab_pin.sym} 640 630 0 0 {name=l120 sig_type=std_logic lab=cn}
C {lab_pin.sym} 560 640 0 0 {name=l121 sig_type=std_logic lab=t3p}
C {lab_pin.sym} 640 650 0 0 {name=l122 sig_type=std_logic lab=t3n}
C {lab_pin.sym} 560 660 0 0 {name=l123 sig_type=std_logic lab=y2xp}
C {lab_pin.sym} 640 670 0 0 {name=l124 sig_type=std_logic lab=y2xn}
C {lab_pin.sym} 560 680 0 0 {name=l125 sig_type=std_logic lab=vcmq}
C {lab_pin.sym} 640 690 0 0 {name=l126 sig_type=std_logic lab=rst}
C {lab_pin.sym} 560 700 0 0 {name=l127 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 640 710 0 0 {name=l128 sig_type=std_logic lab=rstt}
C {lab_pin.sym} 560 720 0 0 {name=l129 sig_type=std_logic lab=evl}
C {lab_pin.sym} 640 730 0 0 {name=l130 sig_type=std_logic lab=evlb}
C {lab_pin.sym} 560 740 0 0 {name=l131 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 640 750 0 0 {name=l132 sig_type=std_logic lab=pre}
C {lab_pin.sym} 560 760 0 0 {name=l133 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 640 770 0 0 {name=l134 sig_type=std_logic lab=q3}
C {lab_pin.sym} 560 780 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 790 0 0 {name=l136 sig_type=std_logic lab=vss}
C {qslice.sym} 900 600 0 0 {name=x4}
C {lab_pin.sym} 860 600 0 0 {name=l137 sig_type=std_logic lab=ap}
C {lab_pin.sym} 940 610 0 0 {name=l138 sig_type=std_logic lab=an}
C {lab_pin.sym} 860 620 0 0 {name=l139 sig_type=std_logic lab=cp}
C {lab_pin.sym} 940 630 0 0 {name=l140 sig_type=std_logic lab=cn}
C {lab_pin.sym} 860 640 0 0 {name=l141 sig_type=std_logic lab=t4p}
C {lab_pin.sym} 940 650 0 0 {name=l142 sig_type=std_logic lab=t4n}
C {lab_pin.sym} 860 660 0 0 {name=l143 sig_type=std_logic lab=y2xp}
C {lab_pin.sym} 940 670 0 0 {name=l144 sig_type=std_logic lab=y2xn}
C {lab_pin.sym} 860 680 0 0 {name=l145 sig_type=std_logic lab=vcmq}
C {lab_pin.sym} 940 690 0 0 {name=l146 sig_type=std_logic lab=rst}
C {lab_pin.sym} 860 700 0 0 {name=l147 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 940 710 0 0 {name=l148 sig_type=std_logic lab=rstt}
C {lab_pin.sym} 860 720 0 0 {name=l149 sig_type=std_logic lab=evl}
C {lab_pin.sym} 940 730 0 0 {name=l150 sig_type=std_logic lab=evlb}
C {lab_pin.sym} 860 740 0 0 {name=l151 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 940 750 0 0 {name=l152 sig_type=std_logic lab=pre}
C {lab_pin.sym} 860 760 0 0 {name=l153 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 940 770 0 0 {name=l154 sig_type=std_logic lab=q4}
C {lab_pin.sym} 860 780 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 790 0 0 {name=l156 sig_type=std_logic lab=vss}
C {qslice.sym} 1200 600 0 0 {name=x5}
C {lab_pin.sym} 1160 600 0 0 {name=l157 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1240 610 0 0 {name=l158 sig_type=std_logic lab=an}
C {lab_pin.sym} 1160 620 0 0 {name=l159 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1240 630 0 0 {name=l160 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1160 640 0 0 {name=l161 sig_type=std_logic lab=t5p}
C {lab_pin.sym} 1240 650 0 0 {name=l162 sig_type=std_logic lab=t5n}
C {lab_pin.sym} 1160 660 0 0 {name=l163 sig_type=std_logic lab=y2xp}
C {lab_pin.sym} 1240 670 0 0 {name=l164 sig_type=std_logic lab=y2xn}
C {lab_pin.sym} 1160 680 0 0 {name=l165 sig_type=std_logic lab=vcmq}
C {lab_pin.sym} 1240 690 0 0 {name=l166 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1160 700 0 0 {name=l167 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1240 710 0 0 {name=l168 sig_type=std_logic lab=rstt}
C {lab_pin.sym} 1160 720 0 0 {name=l169 sig_type=std_logic lab=evl}
C {lab_pin.sym} 1240 730 0 0 {name=l170 sig_type=std_logic lab=evlb}
C {lab_pin.sym} 1160 740 0 0 {name=l171 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1240 750 0 0 {name=l172 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1160 760 0 0 {name=l173 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1240 770 0 0 {name=l174 sig_type=std_logic lab=q5}
C {lab_pin.sym} 1160 780 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 790 0 0 {name=l176 sig_type=std_logic lab=vss}
C {qslice.sym} 1500 600 0 0 {name=x6}
C {lab_pin.sym} 1460 600 0 0 {name=l177 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1540 610 0 0 {name=l178 sig_type=std_logic lab=an}
C {lab_pin.sym} 1460 620 0 0 {name=l179 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1540 630 0 0 {name=l180 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1460 640 0 0 {name=l181 sig_type=std_logic lab=t6p}
C {lab_pin.sym} 1540 650 0 0 {name=l182 sig_type=std_logic lab=t6n}
C {lab_pin.sym} 1460 660 0 0 {name=l183 sig_type=std_logic lab=y2xp}
C {lab_pin.sym} 1540 670 0 0 {name=l184 sig_type=std_logic lab=y2xn}
C {lab_pin.sym} 1460 680 0 0 {name=l185 sig_type=std_logic lab=vcmq}
C {lab_pin.sym} 1540 690 0 0 {name=l186 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1460 700 0 0 {name=l187 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1540 710 0 0 {name=l188 sig_type=std_logic lab=rstt}
C {lab_pin.sym} 1460 720 0 0 {name=l189 sig_type=std_logic lab=evl}
C {lab_pin.sym} 1540 730 0 0 {name=l190 sig_type=std_logic lab=evlb}
C {lab_pin.sym} 1460 740 0 0 {name=l191 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1540 750 0 0 {name=l192 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1460 760 0 0 {name=l193 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1540 770 0 0 {name=l194 sig_type=std_logic lab=q6}
C {lab_pin.sym} 1460 780 0 0 {name=l195 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 790 0 0 {name=l196 sig_type=std_logic lab=vss}
C {qslice.sym} 1800 600 0 0 {name=x7}
C {lab_pin.sym} 1760 600 0 0 {name=l197 sig_type=std_logic lab=ap}
C {lab_pin.sym} 1840 610 0 0 {name=l198 sig_type=std_logic lab=an}
C {lab_pin.sym} 1760 620 0 0 {name=l199 sig_type=std_logic lab=cp}
C {lab_pin.sym} 1840 630 0 0 {name=l200 sig_type=std_logic lab=cn}
C {lab_pin.sym} 1760 640 0 0 {name=l201 sig_type=std_logic lab=t7p}
C {lab_pin.sym} 1840 650 0 0 {name=l202 sig_type=std_logic lab=t7n}
C {lab_pin.sym} 1760 660 0 0 {name=l203 sig_type=std_logic lab=y2xp}
C {lab_pin.sym} 1840 670 0 0 {name=l204 sig_type=std_logic lab=y2xn}
C {lab_pin.sym} 1760 680 0 0 {name=l205 sig_type=std_logic lab=vcmq}
C {lab_pin.sym} 1840 690 0 0 {name=l206 sig_type=std_logic lab=rst}
C {lab_pin.sym} 1760 700 0 0 {name=l207 sig_type=std_logic lab=rstb}
C {lab_pin.sym} 1840 710 0 0 {name=l208 sig_type=std_logic lab=rstt}
C {lab_pin.sym} 1760 720 0 0 {name=l209 sig_type=std_logic lab=evl}
C {lab_pin.sym} 1840 730 0 0 {name=l210 sig_type=std_logic lab=evlb}
C {lab_pin.sym} 1760 740 0 0 {name=l211 sig_type=std_logic lab=strobe}
C {lab_pin.sym} 1840 750 0 0 {name=l212 sig_type=std_logic lab=pre}
C {lab_pin.sym} 1760 760 0 0 {name=l213 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1840 770 0 0 {name=l214 sig_type=std_logic lab=q7}
C {lab_pin.sym} 1760 780 0 0 {name=l215 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1840 790 0 0 {name=l216 sig_type=std_logic lab=vss}
C {capa.sym} 0 1000 0 0 {name=cw1 value=5f m=1}
C {lab_pin.sym} 0 970 0 0 {name=l217 sig_type=std_logic lab=ap}
C {lab_pin.sym} 0 1030 0 0 {name=l218 sig_type=std_logic lab=vss}
T {shared bottom line along seven slices} 30 1040 0 0 0.2 0.2 {}
C {capa.sym} 200 1000 0 0 {name=cw2 value=5f m=1}
C {lab_pin.sym} 200 970 0 0 {name=l219 sig_type=std_logic lab=an}
C {lab_pin.sym} 200 1030 0 0 {name=l220 sig_type=std_logic lab=vss}
C {capa.sym} 400 1000 0 0 {name=cw3 value=5f m=1}
C {lab_pin.sym} 400 970 0 0 {name=l221 sig_type=std_logic lab=cp}
C {lab_pin.sym} 400 1030 0 0 {name=l222 sig_type=std_logic lab=vss}
C {capa.sym} 600 1000 0 0 {name=cw4 value=5f m=1}
C {lab_pin.sym} 600 970 0 0 {name=l223 sig_type=std_logic lab=cn}
C {lab_pin.sym} 600 1030 0 0 {name=l224 sig_type=std_logic lab=vss}
C {capa.sym} 800 1000 0 0 {name=cw5 value=3f m=1}
C {lab_pin.sym} 800 970 0 0 {name=l225 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 800 1030 0 0 {name=l226 sig_type=std_logic lab=vss}
