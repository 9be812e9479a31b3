v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=clk}
C {iopin.sym} -600 40 0 0 {name=p2 lab=ibias}
C {opin.sym} -600 80 0 0 {name=p3 lab=half}
C {opin.sym} -600 120 0 0 {name=p4 lab=lclk}
C {opin.sym} -600 160 0 0 {name=p5 lab=strobe_e}
C {opin.sym} -600 200 0 0 {name=p6 lab=strobe_o}
C {opin.sym} -600 240 0 0 {name=p7 lab=pa_e}
C {opin.sym} -600 280 0 0 {name=p8 lab=pab_e}
C {opin.sym} -600 320 0 0 {name=p9 lab=pat_e}
C {opin.sym} -600 360 0 0 {name=p10 lab=pb_e}
C {opin.sym} -600 400 0 0 {name=p11 lab=pbb_e}
C {opin.sym} -600 440 0 0 {name=p12 lab=pbt_e}
C {opin.sym} -600 480 0 0 {name=p13 lab=chop_e}
C {opin.sym} -600 520 0 0 {name=p14 lab=chopb_e}
C {opin.sym} -600 560 0 0 {name=p15 lab=rst_e}
C {opin.sym} -600 600 0 0 {name=p16 lab=rstb_e}
C {opin.sym} -600 640 0 0 {name=p17 lab=rstt_e}
C {opin.sym} -600 680 0 0 {name=p18 lab=evl_e}
C {opin.sym} -600 720 0 0 {name=p19 lab=evlb_e}
C {opin.sym} -600 760 0 0 {name=p20 lab=pa_o}
C {opin.sym} -600 800 0 0 {name=p21 lab=pab_o}
C {opin.sym} -600 840 0 0 {name=p22 lab=pat_o}
C {opin.sym} -600 880 0 0 {name=p23 lab=pb_o}
C {opin.sym} -600 920 0 0 {name=p24 lab=pbb_o}
C {opin.sym} -600 960 0 0 {name=p25 lab=pbt_o}
C {opin.sym} -600 1000 0 0 {name=p26 lab=chop_o}
C {opin.sym} -600 1040 0 0 {name=p27 lab=chopb_o}
C {opin.sym} -600 1080 0 0 {name=p28 lab=rst_o}
C {opin.sym} -600 1120 0 0 {name=p29 lab=rstb_o}
C {opin.sym} -600 1160 0 0 {name=p30 lab=rstt_o}
C {opin.sym} -600 1200 0 0 {name=p31 lab=evl_o}
C {opin.sym} -600 1240 0 0 {name=p32 lab=evlb_o}
C {iopin.sym} -600 1280 0 0 {name=p33 lab=vdd}
C {iopin.sym} -600 1320 0 0 {name=p34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1
L=2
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
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {diode of the 100 nA bias; long L for mirror accuracy} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M2
L=2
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
C {lab_pin.sym} 220 -30 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=l7 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M3
L=2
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
C {lab_pin.sym} 220 120 0 0 {name=l9 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 180 0 0 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 150 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 220 150 0 0 {name=l12 sig_type=std_logic lab=vss}
T {nmos side of every starved stage} 260 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M4
L=2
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
C {lab_pin.sym} 20 430 0 0 {name=l13 sig_type=std_logic lab=d11p}
C {lab_pin.sym} 20 370 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l15 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M5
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
C {lab_pin.sym} 20 530 0 0 {name=l17 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 20 470 0 0 {name=l18 sig_type=std_logic lab=d11p}
C {lab_pin.sym} -20 500 0 0 {name=l19 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 500 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M6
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
C {lab_pin.sym} 20 570 0 0 {name=l21 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 20 630 0 0 {name=l22 sig_type=std_logic lab=d11n}
C {lab_pin.sym} -20 600 0 0 {name=l23 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 600 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M7
L=2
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
C {lab_pin.sym} 20 670 0 0 {name=l25 sig_type=std_logic lab=d11n}
C {lab_pin.sym} 20 730 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l27 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 700 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 600 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 570 0 0 {name=l29 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 120 630 0 0 {name=l30 sig_type=std_logic lab=vss}
T {0.3 us at 100 nA; covers a decision at ss 0 C} 160 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 400 0 0 {name=M8
L=2
W=2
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
C {lab_pin.sym} 270 430 0 0 {name=l31 sig_type=std_logic lab=d12p}
C {lab_pin.sym} 270 370 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 400 0 0 {name=l33 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 270 400 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 500 0 0 {name=M9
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
C {lab_pin.sym} 270 530 0 0 {name=l35 sig_type=std_logic lab=d1s}
C {lab_pin.sym} 270 470 0 0 {name=l36 sig_type=std_logic lab=d12p}
C {lab_pin.sym} 230 500 0 0 {name=l37 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 270 500 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 600 0 0 {name=M10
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
C {lab_pin.sym} 270 570 0 0 {name=l39 sig_type=std_logic lab=d1s}
C {lab_pin.sym} 270 630 0 0 {name=l40 sig_type=std_logic lab=d12n}
C {lab_pin.sym} 230 600 0 0 {name=l41 sig_type=std_logic lab=d1r}
C {lab_pin.sym} 270 600 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 700 0 0 {name=M11
L=2
W=1.0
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
C {lab_pin.sym} 270 670 0 0 {name=l43 sig_type=std_logic lab=d12n}
C {lab_pin.sym} 270 730 0 0 {name=l44 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 700 0 0 {name=l45 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 270 700 0 0 {name=l46 sig_type=std_logic lab=vss}
T {second starved stage: a kit gate on this ramp would conduct for microseconds} 300 720 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 450 500 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 500 0 0 {name=l47 sig_type=std_logic lab=d1s}
C {lab_pin.sym} 490 500 0 0 {name=l48 sig_type=std_logic lab=d1m}
C {sky130_stdcells/inv_1.sym} 450 600 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 600 0 0 {name=l49 sig_type=std_logic lab=d1m}
C {lab_pin.sym} 490 600 0 0 {name=l50 sig_type=std_logic lab=c1}
C {sky130_stdcells/inv_1.sym} 450 700 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 700 0 0 {name=l51 sig_type=std_logic lab=c1}
C {lab_pin.sym} 490 700 0 0 {name=l52 sig_type=std_logic lab=c1b}
T {both outputs from sharp edges: a flop on a slow clock edge toggles twice} 500 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M12
L=2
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
C {lab_pin.sym} 20 930 0 0 {name=l53 sig_type=std_logic lab=d21p}
C {lab_pin.sym} 20 870 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l55 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 900 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M13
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
C {lab_pin.sym} 20 1030 0 0 {name=l57 sig_type=std_logic lab=d2r}
C {lab_pin.sym} 20 970 0 0 {name=l58 sig_type=std_logic lab=d21p}
C {lab_pin.sym} -20 1000 0 0 {name=l59 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 1000 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M14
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
C {lab_pin.sym} 20 1070 0 0 {name=l61 sig_type=std_logic lab=d2r}
C {lab_pin.sym} 20 1130 0 0 {name=l62 sig_type=std_logic lab=d21n}
C {lab_pin.sym} -20 1100 0 0 {name=l63 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 1100 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M15
L=2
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
C {lab_pin.sym} 20 1170 0 0 {name=l65 sig_type=std_logic lab=d21n}
C {lab_pin.sym} 20 1230 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l67 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1200 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1100 0 0 {name=C2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 1070 0 0 {name=l69 sig_type=std_logic lab=d2r}
C {lab_pin.sym} 120 1130 0 0 {name=l70 sig_type=std_logic lab=vss}
T {about 50 ns, so chop and the bottom plates follow the top plates} 160 1090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 900 0 0 {name=M16
L=2
W=2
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
C {lab_pin.sym} 270 930 0 0 {name=l71 sig_type=std_logic lab=d22p}
C {lab_pin.sym} 270 870 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 900 0 0 {name=l73 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 270 900 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 1000 0 0 {name=M17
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
C {lab_pin.sym} 270 1030 0 0 {name=l75 sig_type=std_logic lab=d2s}
C {lab_pin.sym} 270 970 0 0 {name=l76 sig_type=std_logic lab=d22p}
C {lab_pin.sym} 230 1000 0 0 {name=l77 sig_type=std_logic lab=d2r}
C {lab_pin.sym} 270 1000 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 1100 0 0 {name=M18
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
C {lab_pin.sym} 270 1070 0 0 {name=l79 sig_type=std_logic lab=d2s}
C {lab_pin.sym} 270 1130 0 0 {name=l80 sig_type=std_logic lab=d22n}
C {lab_pin.sym} 230 1100 0 0 {name=l81 sig_type=std_logic lab=d2r}
C {lab_pin.sym} 270 1100 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 1200 0 0 {name=M19
L=2
W=1.0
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
C {lab_pin.sym} 270 1170 0 0 {name=l83 sig_type=std_logic lab=d22n}
C {lab_pin.sym} 270 1230 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 1200 0 0 {name=l85 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 270 1200 0 0 {name=l86 sig_type=std_logic lab=vss}
T {second starved stage: a kit gate on this ramp would conduct for microseconds} 300 1220 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 450 1000 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 1000 0 0 {name=l87 sig_type=std_logic lab=d2s}
C {lab_pin.sym} 490 1000 0 0 {name=l88 sig_type=std_logic lab=d2m}
C {sky130_stdcells/inv_1.sym} 450 1100 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 1100 0 0 {name=l89 sig_type=std_logic lab=d2m}
C {lab_pin.sym} 490 1100 0 0 {name=l90 sig_type=std_logic lab=c2}
C {sky130_stdcells/inv_1.sym} 450 1200 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 1200 0 0 {name=l91 sig_type=std_logic lab=c2}
C {lab_pin.sym} 490 1200 0 0 {name=l92 sig_type=std_logic lab=c2b}
T {both outputs from sharp edges: a flop on a slow clock edge toggles twice} 500 1280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M20
L=2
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
C {lab_pin.sym} 20 1430 0 0 {name=l93 sig_type=std_logic lab=d31p}
C {lab_pin.sym} 20 1370 0 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1400 0 0 {name=l95 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1400 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M21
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
C {lab_pin.sym} 20 1530 0 0 {name=l97 sig_type=std_logic lab=d3r}
C {lab_pin.sym} 20 1470 0 0 {name=l98 sig_type=std_logic lab=d31p}
C {lab_pin.sym} -20 1500 0 0 {name=l99 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 1500 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M22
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
C {lab_pin.sym} 20 1570 0 0 {name=l101 sig_type=std_logic lab=d3r}
C {lab_pin.sym} 20 1630 0 0 {name=l102 sig_type=std_logic lab=d31n}
C {lab_pin.sym} -20 1600 0 0 {name=l103 sig_type=std_logic lab=c2}
C {lab_pin.sym} 20 1600 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=M23
L=2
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
C {lab_pin.sym} 20 1670 0 0 {name=l105 sig_type=std_logic lab=d31n}
C {lab_pin.sym} 20 1730 0 0 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1700 0 0 {name=l107 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 1700 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 1600 0 0 {name=C3 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 1570 0 0 {name=l109 sig_type=std_logic lab=d3r}
C {lab_pin.sym} 120 1630 0 0 {name=l110 sig_type=std_logic lab=vss}
T {about 50 ns of non-overlap before the new phases close} 160 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1400 0 0 {name=M24
L=2
W=2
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
C {lab_pin.sym} 270 1430 0 0 {name=l111 sig_type=std_logic lab=d32p}
C {lab_pin.sym} 270 1370 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 1400 0 0 {name=l113 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 270 1400 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 1500 0 0 {name=M25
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
C {lab_pin.sym} 270 1530 0 0 {name=l115 sig_type=std_logic lab=d3s}
C {lab_pin.sym} 270 1470 0 0 {name=l116 sig_type=std_logic lab=d32p}
C {lab_pin.sym} 230 1500 0 0 {name=l117 sig_type=std_logic lab=d3r}
C {lab_pin.sym} 270 1500 0 0 {name=l118 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 1600 0 0 {name=M26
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
C {lab_pin.sym} 270 1570 0 0 {name=l119 sig_type=std_logic lab=d3s}
C {lab_pin.sym} 270 1630 0 0 {name=l120 sig_type=std_logic lab=d32n}
C {lab_pin.sym} 230 1600 0 0 {name=l121 sig_type=std_logic lab=d3r}
C {lab_pin.sym} 270 1600 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 1700 0 0 {name=M27
L=2
W=1.0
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
C {lab_pin.sym} 270 1670 0 0 {name=l123 sig_type=std_logic lab=d32n}
C {lab_pin.sym} 270 1730 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 1700 0 0 {name=l125 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 270 1700 0 0 {name=l126 sig_type=std_logic lab=vss}
T {second starved stage: a kit gate on this ramp would conduct for microseconds} 300 1720 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 450 1500 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 1500 0 0 {name=l127 sig_type=std_logic lab=d3s}
C {lab_pin.sym} 490 1500 0 0 {name=l128 sig_type=std_logic lab=d3m}
C {sky130_stdcells/inv_1.sym} 450 1600 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 1600 0 0 {name=l129 sig_type=std_logic lab=d3m}
C {lab_pin.sym} 490 1600 0 0 {name=l130 sig_type=std_logic lab=c3}
C {sky130_stdcells/inv_1.sym} 450 1700 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 1700 0 0 {name=l131 sig_type=std_logic lab=c3}
C {lab_pin.sym} 490 1700 0 0 {name=l132 sig_type=std_logic lab=c3b}
T {both outputs from sharp edges: a flop on a slow clock edge toggles twice} 500 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=M28
L=2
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
C {lab_pin.sym} 20 1930 0 0 {name=l133 sig_type=std_logic lab=dr1p}
C {lab_pin.sym} 20 1870 0 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1900 0 0 {name=l135 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 1900 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=M29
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
C {lab_pin.sym} 20 2030 0 0 {name=l137 sig_type=std_logic lab=drr}
C {lab_pin.sym} 20 1970 0 0 {name=l138 sig_type=std_logic lab=dr1p}
C {lab_pin.sym} -20 2000 0 0 {name=l139 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 2000 0 0 {name=l140 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=M30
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
C {lab_pin.sym} 20 2070 0 0 {name=l141 sig_type=std_logic lab=drr}
C {lab_pin.sym} 20 2130 0 0 {name=l142 sig_type=std_logic lab=dr1n}
C {lab_pin.sym} -20 2100 0 0 {name=l143 sig_type=std_logic lab=ck}
C {lab_pin.sym} 20 2100 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M31
L=2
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
C {lab_pin.sym} 20 2170 0 0 {name=l145 sig_type=std_logic lab=dr1n}
C {lab_pin.sym} 20 2230 0 0 {name=l146 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2200 0 0 {name=l147 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 2200 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 2100 0 0 {name=C4 model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 2070 0 0 {name=l149 sig_type=std_logic lab=drr}
C {lab_pin.sym} 120 2130 0 0 {name=l150 sig_type=std_logic lab=vss}
T {2.5 us at 100 nA: code settled on dac2 before the reset slot ends} 160 2090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1900 0 0 {name=M32
L=2
W=2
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
C {lab_pin.sym} 270 1930 0 0 {name=l151 sig_type=std_logic lab=dr2p}
C {lab_pin.sym} 270 1870 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 1900 0 0 {name=l153 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 270 1900 0 0 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 2000 0 0 {name=M33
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
C {lab_pin.sym} 270 2030 0 0 {name=l155 sig_type=std_logic lab=drs}
C {lab_pin.sym} 270 1970 0 0 {name=l156 sig_type=std_logic lab=dr2p}
C {lab_pin.sym} 230 2000 0 0 {name=l157 sig_type=std_logic lab=drr}
C {lab_pin.sym} 270 2000 0 0 {name=l158 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 2100 0 0 {name=M34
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
C {lab_pin.sym} 270 2070 0 0 {name=l159 sig_type=std_logic lab=drs}
C {lab_pin.sym} 270 2130 0 0 {name=l160 sig_type=std_logic lab=dr2n}
C {lab_pin.sym} 230 2100 0 0 {name=l161 sig_type=std_logic lab=drr}
C {lab_pin.sym} 270 2100 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 2200 0 0 {name=M35
L=2
W=1.0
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
C {lab_pin.sym} 270 2170 0 0 {name=l163 sig_type=std_logic lab=dr2n}
C {lab_pin.sym} 270 2230 0 0 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 2200 0 0 {name=l165 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 270 2200 0 0 {name=l166 sig_type=std_logic lab=vss}
T {second starved stage: a kit gate on this ramp would conduct for microseconds} 300 2220 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 450 2000 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 2000 0 0 {name=l167 sig_type=std_logic lab=drs}
C {lab_pin.sym} 490 2000 0 0 {name=l168 sig_type=std_logic lab=drm}
C {sky130_stdcells/inv_1.sym} 450 2100 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 2100 0 0 {name=l169 sig_type=std_logic lab=drm}
C {lab_pin.sym} 490 2100 0 0 {name=l170 sig_type=std_logic lab=cr}
C {sky130_stdcells/inv_1.sym} 450 2200 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 2200 0 0 {name=l171 sig_type=std_logic lab=cr}
C {lab_pin.sym} 490 2200 0 0 {name=l172 sig_type=std_logic lab=crb}
T {both outputs from sharp edges: a flop on a slow clock edge toggles twice} 500 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=M36
L=2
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
C {lab_pin.sym} 20 2430 0 0 {name=l173 sig_type=std_logic lab=ds1p}
C {lab_pin.sym} 20 2370 0 0 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2400 0 0 {name=l175 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 2400 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2500 0 0 {name=M37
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
C {lab_pin.sym} 20 2530 0 0 {name=l177 sig_type=std_logic lab=dsr}
C {lab_pin.sym} 20 2470 0 0 {name=l178 sig_type=std_logic lab=ds1p}
C {lab_pin.sym} -20 2500 0 0 {name=l179 sig_type=std_logic lab=cr}
C {lab_pin.sym} 20 2500 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=M38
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
C {lab_pin.sym} 20 2570 0 0 {name=l181 sig_type=std_logic lab=dsr}
C {lab_pin.sym} 20 2630 0 0 {name=l182 sig_type=std_logic lab=ds1n}
C {lab_pin.sym} -20 2600 0 0 {name=l183 sig_type=std_logic lab=cr}
C {lab_pin.sym} 20 2600 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2700 0 0 {name=M39
L=2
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
C {lab_pin.sym} 20 2670 0 0 {name=l185 sig_type=std_logic lab=ds1n}
C {lab_pin.sym} 20 2730 0 0 {name=l186 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2700 0 0 {name=l187 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 2700 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 2600 0 0 {name=C5 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 2570 0 0 {name=l189 sig_type=std_logic lab=dsr}
C {lab_pin.sym} 120 2630 0 0 {name=l190 sig_type=std_logic lab=vss}
T {about 50 ns from the top-plate reset switch to the others} 160 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 2400 0 0 {name=M40
L=2
W=2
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
C {lab_pin.sym} 270 2430 0 0 {name=l191 sig_type=std_logic lab=ds2p}
C {lab_pin.sym} 270 2370 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 2400 0 0 {name=l193 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 270 2400 0 0 {name=l194 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 2500 0 0 {name=M41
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
C {lab_pin.sym} 270 2530 0 0 {name=l195 sig_type=std_logic lab=dss}
C {lab_pin.sym} 270 2470 0 0 {name=l196 sig_type=std_logic lab=ds2p}
C {lab_pin.sym} 230 2500 0 0 {name=l197 sig_type=std_logic lab=dsr}
C {lab_pin.sym} 270 2500 0 0 {name=l198 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 2600 0 0 {name=M42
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
C {lab_pin.sym} 270 2570 0 0 {name=l199 sig_type=std_logic lab=dss}
C {lab_pin.sym} 270 2630 0 0 {name=l200 sig_type=std_logic lab=ds2n}
C {lab_pin.sym} 230 2600 0 0 {name=l201 sig_type=std_logic lab=dsr}
C {lab_pin.sym} 270 2600 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 2700 0 0 {name=M43
L=2
W=1.0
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
C {lab_pin.sym} 270 2670 0 0 {name=l203 sig_type=std_logic lab=ds2n}
C {lab_pin.sym} 270 2730 0 0 {name=l204 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 2700 0 0 {name=l205 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 270 2700 0 0 {name=l206 sig_type=std_logic lab=vss}
T {second starved stage: a kit gate on this ramp would conduct for microseconds} 300 2720 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 450 2500 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 2500 0 0 {name=l207 sig_type=std_logic lab=dss}
C {lab_pin.sym} 490 2500 0 0 {name=l208 sig_type=std_logic lab=dsm}
C {sky130_stdcells/inv_1.sym} 450 2600 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 2600 0 0 {name=l209 sig_type=std_logic lab=dsm}
C {lab_pin.sym} 490 2600 0 0 {name=l210 sig_type=std_logic lab=cs}
C {sky130_stdcells/inv_1.sym} 450 2700 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 2700 0 0 {name=l211 sig_type=std_logic lab=cs}
C {lab_pin.sym} 490 2700 0 0 {name=l212 sig_type=std_logic lab=csb}
T {both outputs from sharp edges: a flop on a slow clock edge toggles twice} 500 2780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2900 0 0 {name=M44
L=2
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
C {lab_pin.sym} 20 2930 0 0 {name=l213 sig_type=std_logic lab=dt1p}
C {lab_pin.sym} 20 2870 0 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2900 0 0 {name=l215 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 2900 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 3000 0 0 {name=M45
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
C {lab_pin.sym} 20 3030 0 0 {name=l217 sig_type=std_logic lab=dtr}
C {lab_pin.sym} 20 2970 0 0 {name=l218 sig_type=std_logic lab=dt1p}
C {lab_pin.sym} -20 3000 0 0 {name=l219 sig_type=std_logic lab=cs}
C {lab_pin.sym} 20 3000 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3100 0 0 {name=M46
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
C {lab_pin.sym} 20 3070 0 0 {name=l221 sig_type=std_logic lab=dtr}
C {lab_pin.sym} 20 3130 0 0 {name=l222 sig_type=std_logic lab=dt1n}
C {lab_pin.sym} -20 3100 0 0 {name=l223 sig_type=std_logic lab=cs}
C {lab_pin.sym} 20 3100 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 3200 0 0 {name=M47
L=2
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
C {lab_pin.sym} 20 3170 0 0 {name=l225 sig_type=std_logic lab=dt1n}
C {lab_pin.sym} 20 3230 0 0 {name=l226 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3200 0 0 {name=l227 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 3200 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 3100 0 0 {name=C6 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 120 3070 0 0 {name=l229 sig_type=std_logic lab=dtr}
C {lab_pin.sym} 120 3130 0 0 {name=l230 sig_type=std_logic lab=vss}
T {about 50 ns from the end of reset to evaluation} 160 3090 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 2900 0 0 {name=M48
L=2
W=2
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
C {lab_pin.sym} 270 2930 0 0 {name=l231 sig_type=std_logic lab=dt2p}
C {lab_pin.sym} 270 2870 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 2900 0 0 {name=l233 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 270 2900 0 0 {name=l234 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 250 3000 0 0 {name=M49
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
C {lab_pin.sym} 270 3030 0 0 {name=l235 sig_type=std_logic lab=dts}
C {lab_pin.sym} 270 2970 0 0 {name=l236 sig_type=std_logic lab=dt2p}
C {lab_pin.sym} 230 3000 0 0 {name=l237 sig_type=std_logic lab=dtr}
C {lab_pin.sym} 270 3000 0 0 {name=l238 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 250 3100 0 0 {name=M50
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
C {lab_pin.sym} 270 3070 0 0 {name=l239 sig_type=std_logic lab=dts}
C {lab_pin.sym} 270 3130 0 0 {name=l240 sig_type=std_logic lab=dt2n}
C {lab_pin.sym} 230 3100 0 0 {name=l241 sig_type=std_logic lab=dtr}
C {lab_pin.sym} 270 3100 0 0 {name=l242 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 3200 0 0 {name=M51
L=2
W=1.0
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
C {lab_pin.sym} 270 3170 0 0 {name=l243 sig_type=std_logic lab=dt2n}
C {lab_pin.sym} 270 3230 0 0 {name=l244 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 3200 0 0 {name=l245 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 270 3200 0 0 {name=l246 sig_type=std_logic lab=vss}
T {second starved stage: a kit gate on this ramp would conduct for microseconds} 300 3220 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 450 3000 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 3000 0 0 {name=l247 sig_type=std_logic lab=dts}
C {lab_pin.sym} 490 3000 0 0 {name=l248 sig_type=std_logic lab=dtm}
C {sky130_stdcells/inv_1.sym} 450 3100 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 3100 0 0 {name=l249 sig_type=std_logic lab=dtm}
C {lab_pin.sym} 490 3100 0 0 {name=l250 sig_type=std_logic lab=ct}
C {sky130_stdcells/inv_1.sym} 450 3200 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 410 3200 0 0 {name=l251 sig_type=std_logic lab=ct}
C {lab_pin.sym} 490 3200 0 0 {name=l252 sig_type=std_logic lab=ctb}
T {both outputs from sharp edges: a flop on a slow clock edge toggles twice} 500 3280 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 900 0 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 0 0 0 {name=l253 sig_type=std_logic lab=clk}
C {lab_pin.sym} 940 0 0 0 {name=l254 sig_type=std_logic lab=ckb}
C {sky130_stdcells/inv_1.sym} 900 100 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 100 0 0 {name=l255 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 940 100 0 0 {name=l256 sig_type=std_logic lab=ck}
C {sky130_stdcells/inv_1.sym} 900 200 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 860 200 0 0 {name=l257 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 940 200 0 0 {name=l258 sig_type=std_logic lab=half}
C {sky130_stdcells/nor2_1.sym} 900 300 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 840 280 0 0 {name=l259 sig_type=std_logic lab=ckb}
C {lab_pin.sym} 840 320 0 0 {name=l260 sig_type=std_logic lab=cr}
C {lab_pin.sym} 960 300 0 0 {name=l261 sig_type=std_logic lab=strobe_e}
C {sky130_stdcells/nor2_1.sym} 900 400 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 840 380 0 0 {name=l262 sig_type=std_logic lab=ck}
C {lab_pin.sym} 840 420 0 0 {name=l263 sig_type=std_logic lab=crb}
C {lab_pin.sym} 960 400 0 0 {name=l264 sig_type=std_logic lab=strobe_o}
C {sky130_stdcells/xor2_1.sym} 900 500 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 840 480 0 0 {name=l265 sig_type=std_logic lab=c2}
C {lab_pin.sym} 840 520 0 0 {name=l266 sig_type=std_logic lab=cr}
C {lab_pin.sym} 960 500 0 0 {name=l267 sig_type=std_logic lab=lclk}
T {logic clock from D2 until D_r after each edge} 980 490 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1300 0 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1240 -20 0 0 {name=l268 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1240 20 0 0 {name=l269 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1360 0 0 0 {name=l270 sig_type=std_logic lab=na}
C {sky130_stdcells/inv_1.sym} 1450 0 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1410 0 0 0 {name=l271 sig_type=std_logic lab=na}
C {lab_pin.sym} 1490 0 0 0 {name=l272 sig_type=std_logic lab=pa_e}
C {sky130_stdcells/inv_1.sym} 1450 60 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1410 60 0 0 {name=l273 sig_type=std_logic lab=na}
C {lab_pin.sym} 1490 60 0 0 {name=l274 sig_type=std_logic lab=pb_o}
C {sky130_stdcells/inv_1.sym} 1600 0 0 0 {name=x28 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 0 0 0 {name=l275 sig_type=std_logic lab=pa_e}
C {lab_pin.sym} 1640 0 0 0 {name=l276 sig_type=std_logic lab=pab_e}
C {sky130_stdcells/inv_1.sym} 1600 60 0 0 {name=x29 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 60 0 0 {name=l277 sig_type=std_logic lab=pb_o}
C {lab_pin.sym} 1640 60 0 0 {name=l278 sig_type=std_logic lab=pbb_o}
C {sky130_stdcells/nand2_1.sym} 1300 150 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1240 130 0 0 {name=l279 sig_type=std_logic lab=c3}
C {lab_pin.sym} 1240 170 0 0 {name=l280 sig_type=std_logic lab=c1}
C {lab_pin.sym} 1360 150 0 0 {name=l281 sig_type=std_logic lab=nat}
C {sky130_stdcells/inv_1.sym} 1450 150 0 0 {name=x31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1410 150 0 0 {name=l282 sig_type=std_logic lab=nat}
C {lab_pin.sym} 1490 150 0 0 {name=l283 sig_type=std_logic lab=pat_e}
C {sky130_stdcells/inv_1.sym} 1450 210 0 0 {name=x32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1410 210 0 0 {name=l284 sig_type=std_logic lab=nat}
C {lab_pin.sym} 1490 210 0 0 {name=l285 sig_type=std_logic lab=pbt_o}
C {sky130_stdcells/nand2_1.sym} 1300 300 0 0 {name=x33 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1240 280 0 0 {name=l286 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 1240 320 0 0 {name=l287 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1360 300 0 0 {name=l288 sig_type=std_logic lab=nb}
C {sky130_stdcells/inv_1.sym} 1450 300 0 0 {name=x34 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1410 300 0 0 {name=l289 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1490 300 0 0 {name=l290 sig_type=std_logic lab=pb_e}
C {sky130_stdcells/inv_1.sym} 1450 360 0 0 {name=x35 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1410 360 0 0 {name=l291 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1490 360 0 0 {name=l292 sig_type=std_logic lab=pa_o}
C {sky130_stdcells/inv_1.sym} 1600 300 0 0 {name=x36 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 300 0 0 {name=l293 sig_type=std_logic lab=pb_e}
C {lab_pin.sym} 1640 300 0 0 {name=l294 sig_type=std_logic lab=pbb_e}
C {sky130_stdcells/inv_1.sym} 1600 360 0 0 {name=x37 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1560 360 0 0 {name=l295 sig_type=std_logic lab=pa_o}
C {lab_pin.sym} 1640 360 0 0 {name=l296 sig_type=std_logic lab=pab_o}
C {sky130_stdcells/nand2_1.sym} 1300 450 0 0 {name=x38 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1240 430 0 0 {name=l297 sig_type=std_logic lab=c3b}
C {lab_pin.sym} 1240 470 0 0 {name=l298 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 1360 450 0 0 {name=l299 sig_type=std_logic lab=nbt}
C {sky130_stdcells/inv_1.sym} 1450 450 0 0 {name=x39 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1410 450 0 0 {name=l300 sig_type=std_logic lab=nbt}
C {lab_pin.sym} 1490 450 0 0 {name=l301 sig_type=std_logic lab=pbt_e}
C {sky130_stdcells/inv_1.sym} 1450 510 0 0 {name=x40 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1410 510 0 0 {name=l302 sig_type=std_logic lab=nbt}
C {lab_pin.sym} 1490 510 0 0 {name=l303 sig_type=std_logic lab=pat_o}
T {top plates open at D1, bottom plates at D2, new phases close at D3} 1300 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/dfxbp_1.sym} 1900 0 0 0 {name=x41 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1810 -10 0 0 {name=l304 sig_type=std_logic lab=c2}
C {lab_pin.sym} 1810 10 0 0 {name=l305 sig_type=std_logic lab=chopb_e}
C {lab_pin.sym} 1990 -10 0 0 {name=l306 sig_type=std_logic lab=chop_e}
C {lab_pin.sym} 1990 10 0 0 {name=l307 sig_type=std_logic lab=chopb_e}
C {sky130_stdcells/dfxbp_1.sym} 1900 150 0 0 {name=x42 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1810 140 0 0 {name=l308 sig_type=std_logic lab=c2b}
C {lab_pin.sym} 1810 160 0 0 {name=l309 sig_type=std_logic lab=chopb_o}
C {lab_pin.sym} 1990 140 0 0 {name=l310 sig_type=std_logic lab=chop_o}
C {lab_pin.sym} 1990 160 0 0 {name=l311 sig_type=std_logic lab=chopb_o}
T {toggles at D2, one path period apart for the two paths} 1820 -60 0 0 0.2 0.2 {}
C {sky130_stdcells/or2_1.sym} 2300 0 0 0 {name=x43 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2240 -20 0 0 {name=l312 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2240 20 0 0 {name=l313 sig_type=std_logic lab=cr}
C {lab_pin.sym} 2360 0 0 0 {name=l314 sig_type=std_logic lab=rstt_e}
C {sky130_stdcells/or2_1.sym} 2300 100 0 0 {name=x44 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2240 80 0 0 {name=l315 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2240 120 0 0 {name=l316 sig_type=std_logic lab=cs}
C {lab_pin.sym} 2360 100 0 0 {name=l317 sig_type=std_logic lab=rst_e}
C {sky130_stdcells/inv_1.sym} 2450 100 0 0 {name=x45 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2410 100 0 0 {name=l318 sig_type=std_logic lab=rst_e}
C {lab_pin.sym} 2490 100 0 0 {name=l319 sig_type=std_logic lab=rstb_e}
C {sky130_stdcells/nor2_1.sym} 2300 200 0 0 {name=x46 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2240 180 0 0 {name=l320 sig_type=std_logic lab=c1}
C {lab_pin.sym} 2240 220 0 0 {name=l321 sig_type=std_logic lab=ct}
C {lab_pin.sym} 2360 200 0 0 {name=l322 sig_type=std_logic lab=evl_e}
C {sky130_stdcells/inv_1.sym} 2450 200 0 0 {name=x47 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2410 200 0 0 {name=l323 sig_type=std_logic lab=evl_e}
C {lab_pin.sym} 2490 200 0 0 {name=l324 sig_type=std_logic lab=evlb_e}
C {sky130_stdcells/nand2_1.sym} 2300 350 0 0 {name=x48 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2240 330 0 0 {name=l325 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2240 370 0 0 {name=l326 sig_type=std_logic lab=cr}
C {lab_pin.sym} 2360 350 0 0 {name=l327 sig_type=std_logic lab=rstt_o}
C {sky130_stdcells/nand2_1.sym} 2300 450 0 0 {name=x49 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2240 430 0 0 {name=l328 sig_type=std_logic lab=c2}
C {lab_pin.sym} 2240 470 0 0 {name=l329 sig_type=std_logic lab=cs}
C {lab_pin.sym} 2360 450 0 0 {name=l330 sig_type=std_logic lab=rst_o}
C {sky130_stdcells/inv_1.sym} 2450 450 0 0 {name=x50 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2410 450 0 0 {name=l331 sig_type=std_logic lab=rst_o}
C {lab_pin.sym} 2490 450 0 0 {name=l332 sig_type=std_logic lab=rstb_o}
C {sky130_stdcells/nor2_1.sym} 2300 550 0 0 {name=x51 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2240 530 0 0 {name=l333 sig_type=std_logic lab=c1b}
C {lab_pin.sym} 2240 570 0 0 {name=l334 sig_type=std_logic lab=ctb}
C {lab_pin.sym} 2360 550 0 0 {name=l335 sig_type=std_logic lab=evl_o}
C {sky130_stdcells/inv_1.sym} 2450 550 0 0 {name=x52 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 2410 550 0 0 {name=l336 sig_type=std_logic lab=evl_o}
C {lab_pin.sym} 2490 550 0 0 {name=l337 sig_type=std_logic lab=evlb_o}
T {evl opens at D1 before rst closes at D2; at D_r rstt, rst and evl follow 50 ns apart} 2220 -60 0 0 0.2 0.2 {}
