v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock generator: short starved ramps into schmitt triggers, so that every delayed edge is one sharp regenerative flip; the long d_r ramp into a second starved stage} 0 -260 0 0 0.3 0.3 {}
C {ipin.sym} -600 -220 0 0 {name=p1 lab=clk}
C {iopin.sym} -600 -190 0 0 {name=p2 lab=ibias}
C {opin.sym} -600 -160 0 0 {name=p3 lab=half}
C {opin.sym} -600 -130 0 0 {name=p4 lab=lclk}
C {opin.sym} -600 -100 0 0 {name=p5 lab=strobe_e}
C {opin.sym} -600 -70 0 0 {name=p6 lab=strobe_o}
C {opin.sym} -600 -40 0 0 {name=p7 lab=pa_e}
C {opin.sym} -600 -10 0 0 {name=p8 lab=pab_e}
C {opin.sym} -600 20 0 0 {name=p9 lab=pat_e}
C {opin.sym} -600 50 0 0 {name=p10 lab=pb_e}
C {opin.sym} -600 80 0 0 {name=p11 lab=pbb_e}
C {opin.sym} -600 110 0 0 {name=p12 lab=pbt_e}
C {opin.sym} -600 200 0 0 {name=p15 lab=rst_e}
C {opin.sym} -600 230 0 0 {name=p16 lab=rstb_e}
C {opin.sym} -600 260 0 0 {name=p17 lab=rstt_e}
C {opin.sym} -600 290 0 0 {name=p18 lab=evl_e}
C {opin.sym} -600 320 0 0 {name=p19 lab=evlb_e}
C {opin.sym} -600 350 0 0 {name=p20 lab=pa_o}
C {opin.sym} -600 380 0 0 {name=p21 lab=pab_o}
C {opin.sym} -600 410 0 0 {name=p22 lab=pat_o}
C {opin.sym} -600 440 0 0 {name=p23 lab=pb_o}
C {opin.sym} -600 470 0 0 {name=p24 lab=pbb_o}
C {opin.sym} -600 500 0 0 {name=p25 lab=pbt_o}
C {opin.sym} -600 590 0 0 {name=p28 lab=rst_o}
C {opin.sym} -600 620 0 0 {name=p29 lab=rstb_o}
C {opin.sym} -600 650 0 0 {name=p30 lab=rstt_o}
C {opin.sym} -600 680 0 0 {name=p31 lab=evl_o}
C {opin.sym} -600 710 0 0 {name=p32 lab=evlb_o}
C {opin.sym} -600 800 0 0 {name=p35 lab=pre_e}
C {opin.sym} -600 830 0 0 {name=p36 lab=pre_o}
C {iopin.sym} -600 740 0 0 {name=p33 lab=vdd}
C {iopin.sym} -600 770 0 0 {name=p34 lab=vss}

T {bias, both rails decoupled so that the ramps do not kick the 100 na mirror} 0 -100 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB1 W=1 L=4 model=pfet_01v8}
C {lab_pin.sym} 20 30 0 0 {name=l_MB1d lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l_MB1g lab=ibias}
C {lab_pin.sym} 20 -30 0 0 {name=l_MB1s lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_MB1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 0 0 0 {name=MB2 W=1 L=4 model=pfet_01v8}
C {lab_pin.sym} 170 30 0 0 {name=l_MB2d lab=vbn}
C {lab_pin.sym} 130 0 0 0 {name=l_MB2g lab=ibias}
C {lab_pin.sym} 170 -30 0 0 {name=l_MB2s lab=vdd}
C {lab_pin.sym} 170 0 0 0 {name=l_MB2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MB3 W=1 L=4 model=nfet_01v8}
C {lab_pin.sym} 320 -30 0 0 {name=l_MB3d lab=vbn}
C {lab_pin.sym} 280 0 0 0 {name=l_MB3g lab=vbn}
C {lab_pin.sym} 320 30 0 0 {name=l_MB3s lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l_MB3b lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 0 0 0 {name=CB1 W=15.7 L=15.7 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 450 -30 0 0 {name=l_CB1t lab=vdd}
C {lab_pin.sym} 450 30 0 0 {name=l_CB1b lab=ibias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CB2 W=15.7 L=15.7 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 600 -30 0 0 {name=l_CB2t lab=vbn}
C {lab_pin.sym} 600 30 0 0 {name=l_CB2b lab=vss}
T {0.5 pf each} 470 40 0 0 0.2 0.2 {}

T {starved delay d1, 0.3us at 100na} 0 200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Md1ps W=1 L=4 model=pfet_01v8}
C {lab_pin.sym} 20 330 0 0 {name=l_Md1psd lab=sp_d1}
C {lab_pin.sym} -20 300 0 0 {name=l_Md1psg lab=ibias}
C {lab_pin.sym} 20 270 0 0 {name=l_Md1pss lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l_Md1psb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 300 0 0 {name=Md1pw W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 170 330 0 0 {name=l_Md1pwd lab=r1}
C {lab_pin.sym} 130 300 0 0 {name=l_Md1pwg lab=ck}
C {lab_pin.sym} 170 270 0 0 {name=l_Md1pws lab=sp_d1}
C {lab_pin.sym} 170 300 0 0 {name=l_Md1pwb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=Md1nw W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 320 270 0 0 {name=l_Md1nwd lab=r1}
C {lab_pin.sym} 280 300 0 0 {name=l_Md1nwg lab=ck}
C {lab_pin.sym} 320 330 0 0 {name=l_Md1nws lab=sn_d1}
C {lab_pin.sym} 320 300 0 0 {name=l_Md1nwb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 300 0 0 {name=Md1ns W=1 L=4 model=nfet_01v8}
C {lab_pin.sym} 470 270 0 0 {name=l_Md1nsd lab=sn_d1}
C {lab_pin.sym} 430 300 0 0 {name=l_Md1nsg lab=vbn}
C {lab_pin.sym} 470 330 0 0 {name=l_Md1nss lab=vss}
C {lab_pin.sym} 470 300 0 0 {name=l_Md1nsb lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=Cd1 W=3.4 L=3.4 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 600 270 0 0 {name=l_Cd1t lab=r1}
C {lab_pin.sym} 600 330 0 0 {name=l_Cd1b lab=vss}
T {schmitt trigger} 750 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=Md1s1 W=0.42 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 770 270 0 0 {name=l_Md1s1d lab=x_d1}
C {lab_pin.sym} 730 300 0 0 {name=l_Md1s1g lab=r1}
C {lab_pin.sym} 770 330 0 0 {name=l_Md1s1s lab=vss}
C {lab_pin.sym} 770 300 0 0 {name=l_Md1s1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=Md1s2 W=0.42 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 920 270 0 0 {name=l_Md1s2d lab=c1}
C {lab_pin.sym} 880 300 0 0 {name=l_Md1s2g lab=r1}
C {lab_pin.sym} 920 330 0 0 {name=l_Md1s2s lab=x_d1}
C {lab_pin.sym} 920 300 0 0 {name=l_Md1s2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 300 0 0 {name=Md1s3 W=0.42 L=1 model=nfet_01v8}
C {lab_pin.sym} 1070 270 0 0 {name=l_Md1s3d lab=vdd}
C {lab_pin.sym} 1030 300 0 0 {name=l_Md1s3g lab=c1}
C {lab_pin.sym} 1070 330 0 0 {name=l_Md1s3s lab=x_d1}
C {lab_pin.sym} 1070 300 0 0 {name=l_Md1s3b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=Md1s4 W=0.84 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 1220 330 0 0 {name=l_Md1s4d lab=w_d1}
C {lab_pin.sym} 1180 300 0 0 {name=l_Md1s4g lab=r1}
C {lab_pin.sym} 1220 270 0 0 {name=l_Md1s4s lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l_Md1s4b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 300 0 0 {name=Md1s5 W=0.84 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 1370 330 0 0 {name=l_Md1s5d lab=c1}
C {lab_pin.sym} 1330 300 0 0 {name=l_Md1s5g lab=r1}
C {lab_pin.sym} 1370 270 0 0 {name=l_Md1s5s lab=w_d1}
C {lab_pin.sym} 1370 300 0 0 {name=l_Md1s5b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=Md1s6 W=0.42 L=1 model=pfet_01v8}
C {lab_pin.sym} 1520 330 0 0 {name=l_Md1s6d lab=vss}
C {lab_pin.sym} 1480 300 0 0 {name=l_Md1s6g lab=c1}
C {lab_pin.sym} 1520 270 0 0 {name=l_Md1s6s lab=w_d1}
C {lab_pin.sym} 1520 300 0 0 {name=l_Md1s6b lab=vdd}

T {starved delay d2, 200 ns after d1 at 100 na; the logic toggles the chops at this edge. the gaps d1 to d2 to d3 are wide so that a solver step never holds two of them and the chop always lands before d3} 0 450 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 550 0 0 {name=Md2ps W=1 L=4 model=pfet_01v8}
C {lab_pin.sym} 20 580 0 0 {name=l_Md2psd lab=sp_d2}
C {lab_pin.sym} -20 550 0 0 {name=l_Md2psg lab=ibias}
C {lab_pin.sym} 20 520 0 0 {name=l_Md2pss lab=vdd}
C {lab_pin.sym} 20 550 0 0 {name=l_Md2psb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 550 0 0 {name=Md2pw W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 170 580 0 0 {name=l_Md2pwd lab=r2}
C {lab_pin.sym} 130 550 0 0 {name=l_Md2pwg lab=c1}
C {lab_pin.sym} 170 520 0 0 {name=l_Md2pws lab=sp_d2}
C {lab_pin.sym} 170 550 0 0 {name=l_Md2pwb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 550 0 0 {name=Md2nw W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 320 520 0 0 {name=l_Md2nwd lab=r2}
C {lab_pin.sym} 280 550 0 0 {name=l_Md2nwg lab=c1}
C {lab_pin.sym} 320 580 0 0 {name=l_Md2nws lab=sn_d2}
C {lab_pin.sym} 320 550 0 0 {name=l_Md2nwb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 550 0 0 {name=Md2ns W=1 L=4 model=nfet_01v8}
C {lab_pin.sym} 470 520 0 0 {name=l_Md2nsd lab=sn_d2}
C {lab_pin.sym} 430 550 0 0 {name=l_Md2nsg lab=vbn}
C {lab_pin.sym} 470 580 0 0 {name=l_Md2nss lab=vss}
C {lab_pin.sym} 470 550 0 0 {name=l_Md2nsb lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 550 0 0 {name=Cd2 W=2.2 L=2.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 600 520 0 0 {name=l_Cd2t lab=r2}
C {lab_pin.sym} 600 580 0 0 {name=l_Cd2b lab=vss}
T {schmitt trigger} 750 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 550 0 0 {name=Md2s1 W=0.42 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 770 520 0 0 {name=l_Md2s1d lab=x_d2}
C {lab_pin.sym} 730 550 0 0 {name=l_Md2s1g lab=r2}
C {lab_pin.sym} 770 580 0 0 {name=l_Md2s1s lab=vss}
C {lab_pin.sym} 770 550 0 0 {name=l_Md2s1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 550 0 0 {name=Md2s2 W=0.42 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 920 520 0 0 {name=l_Md2s2d lab=c2}
C {lab_pin.sym} 880 550 0 0 {name=l_Md2s2g lab=r2}
C {lab_pin.sym} 920 580 0 0 {name=l_Md2s2s lab=x_d2}
C {lab_pin.sym} 920 550 0 0 {name=l_Md2s2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 550 0 0 {name=Md2s3 W=0.42 L=1 model=nfet_01v8}
C {lab_pin.sym} 1070 520 0 0 {name=l_Md2s3d lab=vdd}
C {lab_pin.sym} 1030 550 0 0 {name=l_Md2s3g lab=c2}
C {lab_pin.sym} 1070 580 0 0 {name=l_Md2s3s lab=x_d2}
C {lab_pin.sym} 1070 550 0 0 {name=l_Md2s3b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 550 0 0 {name=Md2s4 W=0.84 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 1220 580 0 0 {name=l_Md2s4d lab=w_d2}
C {lab_pin.sym} 1180 550 0 0 {name=l_Md2s4g lab=r2}
C {lab_pin.sym} 1220 520 0 0 {name=l_Md2s4s lab=vdd}
C {lab_pin.sym} 1220 550 0 0 {name=l_Md2s4b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 550 0 0 {name=Md2s5 W=0.84 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 1370 580 0 0 {name=l_Md2s5d lab=c2}
C {lab_pin.sym} 1330 550 0 0 {name=l_Md2s5g lab=r2}
C {lab_pin.sym} 1370 520 0 0 {name=l_Md2s5s lab=w_d2}
C {lab_pin.sym} 1370 550 0 0 {name=l_Md2s5b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 550 0 0 {name=Md2s6 W=0.42 L=1 model=pfet_01v8}
C {lab_pin.sym} 1520 580 0 0 {name=l_Md2s6d lab=vss}
C {lab_pin.sym} 1480 550 0 0 {name=l_Md2s6g lab=c2}
C {lab_pin.sym} 1520 520 0 0 {name=l_Md2s6s lab=w_d2}
C {lab_pin.sym} 1520 550 0 0 {name=l_Md2s6b lab=vdd}

T {starved delay d3, 200 ns after d2 at 100 na} 0 700 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Md3ps W=1 L=4 model=pfet_01v8}
C {lab_pin.sym} 20 830 0 0 {name=l_Md3psd lab=sp_d3}
C {lab_pin.sym} -20 800 0 0 {name=l_Md3psg lab=ibias}
C {lab_pin.sym} 20 770 0 0 {name=l_Md3pss lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l_Md3psb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 800 0 0 {name=Md3pw W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 170 830 0 0 {name=l_Md3pwd lab=r3}
C {lab_pin.sym} 130 800 0 0 {name=l_Md3pwg lab=c2}
C {lab_pin.sym} 170 770 0 0 {name=l_Md3pws lab=sp_d3}
C {lab_pin.sym} 170 800 0 0 {name=l_Md3pwb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=Md3nw W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 320 770 0 0 {name=l_Md3nwd lab=r3}
C {lab_pin.sym} 280 800 0 0 {name=l_Md3nwg lab=c2}
C {lab_pin.sym} 320 830 0 0 {name=l_Md3nws lab=sn_d3}
C {lab_pin.sym} 320 800 0 0 {name=l_Md3nwb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 800 0 0 {name=Md3ns W=1 L=4 model=nfet_01v8}
C {lab_pin.sym} 470 770 0 0 {name=l_Md3nsd lab=sn_d3}
C {lab_pin.sym} 430 800 0 0 {name=l_Md3nsg lab=vbn}
C {lab_pin.sym} 470 830 0 0 {name=l_Md3nss lab=vss}
C {lab_pin.sym} 470 800 0 0 {name=l_Md3nsb lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=Cd3 W=2.2 L=2.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 600 770 0 0 {name=l_Cd3t lab=r3}
C {lab_pin.sym} 600 830 0 0 {name=l_Cd3b lab=vss}
T {schmitt trigger} 750 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 800 0 0 {name=Md3s1 W=0.42 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 770 770 0 0 {name=l_Md3s1d lab=x_d3}
C {lab_pin.sym} 730 800 0 0 {name=l_Md3s1g lab=r3}
C {lab_pin.sym} 770 830 0 0 {name=l_Md3s1s lab=vss}
C {lab_pin.sym} 770 800 0 0 {name=l_Md3s1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=Md3s2 W=0.42 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 920 770 0 0 {name=l_Md3s2d lab=c3}
C {lab_pin.sym} 880 800 0 0 {name=l_Md3s2g lab=r3}
C {lab_pin.sym} 920 830 0 0 {name=l_Md3s2s lab=x_d3}
C {lab_pin.sym} 920 800 0 0 {name=l_Md3s2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 800 0 0 {name=Md3s3 W=0.42 L=1 model=nfet_01v8}
C {lab_pin.sym} 1070 770 0 0 {name=l_Md3s3d lab=vdd}
C {lab_pin.sym} 1030 800 0 0 {name=l_Md3s3g lab=c3}
C {lab_pin.sym} 1070 830 0 0 {name=l_Md3s3s lab=x_d3}
C {lab_pin.sym} 1070 800 0 0 {name=l_Md3s3b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=Md3s4 W=0.84 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 1220 830 0 0 {name=l_Md3s4d lab=w_d3}
C {lab_pin.sym} 1180 800 0 0 {name=l_Md3s4g lab=r3}
C {lab_pin.sym} 1220 770 0 0 {name=l_Md3s4s lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l_Md3s4b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 800 0 0 {name=Md3s5 W=0.84 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 1370 830 0 0 {name=l_Md3s5d lab=c3}
C {lab_pin.sym} 1330 800 0 0 {name=l_Md3s5g lab=r3}
C {lab_pin.sym} 1370 770 0 0 {name=l_Md3s5s lab=w_d3}
C {lab_pin.sym} 1370 800 0 0 {name=l_Md3s5b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=Md3s6 W=0.42 L=1 model=pfet_01v8}
C {lab_pin.sym} 1520 830 0 0 {name=l_Md3s6d lab=vss}
C {lab_pin.sym} 1480 800 0 0 {name=l_Md3s6g lab=c3}
C {lab_pin.sym} 1520 770 0 0 {name=l_Md3s6s lab=w_d3}
C {lab_pin.sym} 1520 800 0 0 {name=l_Md3s6b lab=vdd}

T {starved delay dr, d_r about 3.2 us at 100 na (tt), 2.4 us at ff, 1.62 v and low c (clkgen bench), where ota2 needs 1.8 us to settle the kick of the feedback pair's return at d3; the charging source is longer, so that the rising ramp reaches the single threshold as late as the falling one} 0 950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1050 0 0 {name=Mdrps W=1 L=6 model=pfet_01v8}
C {lab_pin.sym} 20 1080 0 0 {name=l_Mdrpsd lab=sp_dr}
C {lab_pin.sym} -20 1050 0 0 {name=l_Mdrpsg lab=ibias}
C {lab_pin.sym} 20 1020 0 0 {name=l_Mdrpss lab=vdd}
C {lab_pin.sym} 20 1050 0 0 {name=l_Mdrpsb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 1050 0 0 {name=Mdrpw W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 170 1080 0 0 {name=l_Mdrpwd lab=rr}
C {lab_pin.sym} 130 1050 0 0 {name=l_Mdrpwg lab=ck}
C {lab_pin.sym} 170 1020 0 0 {name=l_Mdrpws lab=sp_dr}
C {lab_pin.sym} 170 1050 0 0 {name=l_Mdrpwb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1050 0 0 {name=Mdrnw W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 320 1020 0 0 {name=l_Mdrnwd lab=rr}
C {lab_pin.sym} 280 1050 0 0 {name=l_Mdrnwg lab=ck}
C {lab_pin.sym} 320 1080 0 0 {name=l_Mdrnws lab=sn_dr}
C {lab_pin.sym} 320 1050 0 0 {name=l_Mdrnwb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 1050 0 0 {name=Mdrns W=1 L=4 model=nfet_01v8}
C {lab_pin.sym} 470 1020 0 0 {name=l_Mdrnsd lab=sn_dr}
C {lab_pin.sym} 430 1050 0 0 {name=l_Mdrnsg lab=vbn}
C {lab_pin.sym} 470 1080 0 0 {name=l_Mdrnss lab=vss}
C {lab_pin.sym} 470 1050 0 0 {name=l_Mdrnsb lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1050 0 0 {name=Cdr W=12.1 L=12.1 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 600 1020 0 0 {name=l_Cdrt lab=rr}
C {lab_pin.sym} 600 1080 0 0 {name=l_Cdrb lab=vss}
T {second starved stage and two inverters, no hysteresis} 750 950 0 0 0.2 0.2 {}
T {A schmitt trigger here is bistable over the 0.3 to 0.5 us that this slow ramp spends inside its hysteresis, and a long solver step} 750 1150 0 0 0.2 0.2 {}
T {there flipped it early and back, which gave the logic an extra lclk edge. This stage has one state for every input voltage.} 750 1170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 1050 0 0 {name=Mdrq1 W=2 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 770 1080 0 0 {name=l_Mdrq1d lab=sq_dr}
C {lab_pin.sym} 730 1050 0 0 {name=l_Mdrq1g lab=ibias}
C {lab_pin.sym} 770 1020 0 0 {name=l_Mdrq1s lab=vdd}
C {lab_pin.sym} 770 1050 0 0 {name=l_Mdrq1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1050 0 0 {name=Mdrq2 W=0.42 L=1 model=pfet_01v8}
C {lab_pin.sym} 920 1080 0 0 {name=l_Mdrq2d lab=dq_dr}
C {lab_pin.sym} 880 1050 0 0 {name=l_Mdrq2g lab=rr}
C {lab_pin.sym} 920 1020 0 0 {name=l_Mdrq2s lab=sq_dr}
C {lab_pin.sym} 920 1050 0 0 {name=l_Mdrq2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1050 1050 0 0 {name=Mdrq3 W=1.26 L=1 model=nfet_01v8}
C {lab_pin.sym} 1070 1020 0 0 {name=l_Mdrq3d lab=dq_dr}
C {lab_pin.sym} 1030 1050 0 0 {name=l_Mdrq3g lab=rr}
C {lab_pin.sym} 1070 1080 0 0 {name=l_Mdrq3s lab=nq_dr}
C {lab_pin.sym} 1070 1050 0 0 {name=l_Mdrq3b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1050 0 0 {name=Mdrq4 W=4 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 1220 1020 0 0 {name=l_Mdrq4d lab=nq_dr}
C {lab_pin.sym} 1180 1050 0 0 {name=l_Mdrq4g lab=vbn}
C {lab_pin.sym} 1220 1080 0 0 {name=l_Mdrq4s lab=vss}
C {lab_pin.sym} 1220 1050 0 0 {name=l_Mdrq4b lab=vss}
C {sky130_stdcells/inv_1.sym} 1400 1050 0 0 {name=xdrq1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 1050 0 0 {name=l_xdrq1a lab=dq_dr}
C {lab_pin.sym} 1440 1050 0 0 {name=l_xdrq1y lab=dqn_dr}
C {sky130_stdcells/inv_1.sym} 1600 1050 0 0 {name=xdrq2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1560 1050 0 0 {name=l_xdrq2a lab=dqn_dr}
C {lab_pin.sym} 1640 1050 0 0 {name=l_xdrq2y lab=cr}
T {limit about 2 uA} 780 1090 0 0 0.2 0.2 {}
T {long switches set the threshold} 930 1090 0 0 0.2 0.2 {}
T {limit about 3 uA} 1230 1090 0 0 0.2 0.2 {}

T {clock buffers and complements} 0 1200 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 1300 0 0 {name=xck1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1300 0 0 {name=l_xck1a lab=clk}
C {lab_pin.sym} 40 1300 0 0 {name=l_xck1y lab=ckb}
C {sky130_stdcells/inv_1.sym} 200 1300 0 0 {name=xck2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1300 0 0 {name=l_xck2a lab=ckb}
C {lab_pin.sym} 240 1300 0 0 {name=l_xck2y lab=ck}
C {sky130_stdcells/inv_1.sym} 400 1300 0 0 {name=xhalf VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 1300 0 0 {name=l_xhalfa lab=ckb}
C {lab_pin.sym} 440 1300 0 0 {name=l_xhalfy lab=half}
C {sky130_stdcells/inv_1.sym} 600 1300 0 0 {name=xc1b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1300 0 0 {name=l_xc1ba lab=c1}
C {lab_pin.sym} 640 1300 0 0 {name=l_xc1by lab=c1b}
C {sky130_stdcells/inv_1.sym} 800 1300 0 0 {name=xc2b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 760 1300 0 0 {name=l_xc2ba lab=c2}
C {lab_pin.sym} 840 1300 0 0 {name=l_xc2by lab=c2b}
C {sky130_stdcells/inv_1.sym} 1000 1300 0 0 {name=xc3b VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1300 0 0 {name=l_xc3ba lab=c3}
C {lab_pin.sym} 1040 1300 0 0 {name=l_xc3by lab=c3b}
C {sky130_stdcells/inv_1.sym} 1200 1300 0 0 {name=xcrb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 1300 0 0 {name=l_xcrba lab=cr}
C {lab_pin.sym} 1240 1300 0 0 {name=l_xcrby lab=crb}
T {delayed copies of d_r for the bottom-plate reset lines} 0 1400 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 0 1500 0 0 {name=xd1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -40 1500 0 0 {name=l_xd1a lab=cr}
C {lab_pin.sym} 40 1500 0 0 {name=l_xd1y lab=crn}
C {sky130_stdcells/inv_1.sym} 200 1500 0 0 {name=xd2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1500 0 0 {name=l_xd2a lab=crn}
C {lab_pin.sym} 240 1500 0 0 {name=l_xd2y lab=cr_d}
C {sky130_stdcells/inv_1.sym} 400 1500 0 0 {name=xd3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 1500 0 0 {name=l_xd3a lab=cr_d}
C {lab_pin.sym} 440 1500 0 0 {name=l_xd3y lab=crb_d}
T {phases, top plates open at d1, bottom plates at d2, both close at d3} 0 1600 0 0 0.25 0.25 {}
C {sky130_stdcells/nand2_1.sym} 0 1700 0 0 {name=xna VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1680 0 0 {name=l_xnaa lab=c3}
C {lab_pin.sym} -60 1720 0 0 {name=l_xnab lab=c2}
C {lab_pin.sym} 60 1700 0 0 {name=l_xnay lab=pab_e}
C {sky130_stdcells/inv_1.sym} 200 1700 0 0 {name=xpae VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1700 0 0 {name=l_xpaea lab=pab_e}
C {lab_pin.sym} 240 1700 0 0 {name=l_xpaey lab=pa_e}
C {sky130_stdcells/inv_1.sym} 400 1700 0 0 {name=xpbo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 1700 0 0 {name=l_xpboa lab=pab_e}
C {lab_pin.sym} 440 1700 0 0 {name=l_xpboy lab=pb_o}
C {sky130_stdcells/inv_1.sym} 600 1700 0 0 {name=xpbbo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1700 0 0 {name=l_xpbboa lab=pb_o}
C {lab_pin.sym} 640 1700 0 0 {name=l_xpbboy lab=pbb_o}
C {sky130_stdcells/nand2_1.sym} 800 1700 0 0 {name=xnat VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 1680 0 0 {name=l_xnata lab=c3}
C {lab_pin.sym} 740 1720 0 0 {name=l_xnatb lab=c1}
C {lab_pin.sym} 860 1700 0 0 {name=l_xnaty lab=nat}
C {sky130_stdcells/inv_1.sym} 1000 1700 0 0 {name=xpate VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1700 0 0 {name=l_xpatea lab=nat}
C {lab_pin.sym} 1040 1700 0 0 {name=l_xpatey lab=pat_e}
C {sky130_stdcells/inv_1.sym} 1200 1700 0 0 {name=xpbto VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 1700 0 0 {name=l_xpbtoa lab=nat}
C {lab_pin.sym} 1240 1700 0 0 {name=l_xpbtoy lab=pbt_o}
C {sky130_stdcells/nand2_1.sym} 0 1900 0 0 {name=xnb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 1880 0 0 {name=l_xnba lab=c3b}
C {lab_pin.sym} -60 1920 0 0 {name=l_xnbb lab=c2b}
C {lab_pin.sym} 60 1900 0 0 {name=l_xnby lab=pab_o}
C {sky130_stdcells/inv_1.sym} 200 1900 0 0 {name=xpao VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 160 1900 0 0 {name=l_xpaoa lab=pab_o}
C {lab_pin.sym} 240 1900 0 0 {name=l_xpaoy lab=pa_o}
C {sky130_stdcells/inv_1.sym} 400 1900 0 0 {name=xpbe VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 1900 0 0 {name=l_xpbea lab=pab_o}
C {lab_pin.sym} 440 1900 0 0 {name=l_xpbey lab=pb_e}
C {sky130_stdcells/inv_1.sym} 600 1900 0 0 {name=xpbbe VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 1900 0 0 {name=l_xpbbea lab=pb_e}
C {lab_pin.sym} 640 1900 0 0 {name=l_xpbbey lab=pbb_e}
C {sky130_stdcells/nand2_1.sym} 800 1900 0 0 {name=xnbt VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 1880 0 0 {name=l_xnbta lab=c3b}
C {lab_pin.sym} 740 1920 0 0 {name=l_xnbtb lab=c1b}
C {lab_pin.sym} 860 1900 0 0 {name=l_xnbty lab=nbt}
C {sky130_stdcells/inv_1.sym} 1000 1900 0 0 {name=xpato VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 960 1900 0 0 {name=l_xpatoa lab=nbt}
C {lab_pin.sym} 1040 1900 0 0 {name=l_xpatoy lab=pat_o}
C {sky130_stdcells/inv_1.sym} 1200 1900 0 0 {name=xpbte VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1160 1900 0 0 {name=l_xpbtea lab=nbt}
C {lab_pin.sym} 1240 1900 0 0 {name=l_xpbtey lab=pbt_e}
T {strobes from the edge to ds, well before d1; lclk from d2 to d_r} 0 2000 0 0 0.25 0.25 {}
C {sky130_stdcells/nor2_1.sym} 0 2100 0 0 {name=xse VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 2080 0 0 {name=l_xsea lab=ckb}
C {lab_pin.sym} -60 2120 0 0 {name=l_xseb lab=cs}
C {lab_pin.sym} 60 2100 0 0 {name=l_xsey lab=strobe_e}
C {sky130_stdcells/nor2_1.sym} 200 2100 0 0 {name=xso VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 140 2080 0 0 {name=l_xsoa lab=ck}
C {lab_pin.sym} 140 2120 0 0 {name=l_xsob lab=csb}
C {lab_pin.sym} 260 2100 0 0 {name=l_xsoy lab=strobe_o}
C {sky130_stdcells/xor2_1.sym} 400 2100 0 0 {name=xlclk VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 340 2080 0 0 {name=l_xlclka lab=c2}
C {lab_pin.sym} 340 2120 0 0 {name=l_xlclkb lab=cr}
C {lab_pin.sym} 460 2100 0 0 {name=l_xlclky lab=lclk}
T {summing capacitor slots} 0 2200 0 0 0.25 0.25 {}
C {sky130_stdcells/or2_1.sym} 0 2300 0 0 {name=xrte VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 2280 0 0 {name=l_xrtea lab=c2}
C {lab_pin.sym} -60 2320 0 0 {name=l_xrteb lab=cr}
C {lab_pin.sym} 60 2300 0 0 {name=l_xrtey lab=rstt_e}
C {sky130_stdcells/nor3_1.sym} 200 2300 0 0 {name=xre VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 140 2260 0 0 {name=l_xrea lab=c2}
C {lab_pin.sym} 140 2300 0 0 {name=l_xreb lab=cr_d}
C {lab_pin.sym} 140 2340 0 0 {name=l_xrec lab=rstt_e}
C {lab_pin.sym} 260 2300 0 0 {name=l_xrey lab=rsn_e}
C {sky130_stdcells/inv_2.sym} 400 2300 0 0 {name=xrde VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 2300 0 0 {name=l_xrdea lab=rsn_e}
C {lab_pin.sym} 440 2300 0 0 {name=l_xrdey lab=rst_e}
C {sky130_stdcells/buf_2.sym} 400 2360 0 0 {name=xrbe VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 2360 0 0 {name=l_xrbea lab=rsn_e}
C {lab_pin.sym} 440 2360 0 0 {name=l_xrbey lab=rstb_e}
C {sky130_stdcells/inv_1.sym} 600 2300 0 0 {name=xrne VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 2300 0 0 {name=l_xrnea lab=rst_e}
C {lab_pin.sym} 640 2300 0 0 {name=l_xrney lab=rstn_e}
C {sky130_stdcells/nand2_1.sym} 800 2300 0 0 {name=xsne VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 2280 0 0 {name=l_xsnea lab=rstb_e}
C {lab_pin.sym} 740 2320 0 0 {name=l_xsneb lab=rstn_e}
C {lab_pin.sym} 860 2300 0 0 {name=l_xsney lab=son_e}
C {sky130_fd_pr/pfet_01v8.sym} 960 2260 0 0 {name=Mdle1p W=0.84 L=1 model=pfet_01v8}
C {lab_pin.sym} 980 2290 0 0 {name=l_Mdle1pd lab=sm_e}
C {lab_pin.sym} 940 2260 0 0 {name=l_Mdle1pg lab=son_e}
C {lab_pin.sym} 980 2230 0 0 {name=l_Mdle1ps lab=vdd}
C {lab_pin.sym} 980 2260 0 0 {name=l_Mdle1pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 2340 0 0 {name=Mdle1n W=0.42 L=1 model=nfet_01v8}
C {lab_pin.sym} 980 2310 0 0 {name=l_Mdle1nd lab=sm_e}
C {lab_pin.sym} 940 2340 0 0 {name=l_Mdle1ng lab=son_e}
C {lab_pin.sym} 980 2370 0 0 {name=l_Mdle1ns lab=vss}
C {lab_pin.sym} 980 2340 0 0 {name=l_Mdle1nb lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1010 2360 0 0 {name=Cdle W=3.2 L=3.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 1010 2330 0 0 {name=l_Cdlet lab=sm_e}
C {lab_pin.sym} 1010 2390 0 0 {name=l_Cdleb lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 2260 0 0 {name=Mdle2p W=0.84 L=1 model=pfet_01v8}
C {lab_pin.sym} 1080 2290 0 0 {name=l_Mdle2pd lab=sond_e}
C {lab_pin.sym} 1040 2260 0 0 {name=l_Mdle2pg lab=sm_e}
C {lab_pin.sym} 1080 2230 0 0 {name=l_Mdle2ps lab=vdd}
C {lab_pin.sym} 1080 2260 0 0 {name=l_Mdle2pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 2340 0 0 {name=Mdle2n W=0.42 L=1 model=nfet_01v8}
C {lab_pin.sym} 1080 2310 0 0 {name=l_Mdle2nd lab=sond_e}
C {lab_pin.sym} 1040 2340 0 0 {name=l_Mdle2ng lab=sm_e}
C {lab_pin.sym} 1080 2370 0 0 {name=l_Mdle2ns lab=vss}
C {lab_pin.sym} 1080 2340 0 0 {name=l_Mdle2nb lab=vss}
C {sky130_stdcells/nor2_1.sym} 1200 2300 0 0 {name=xee VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 2280 0 0 {name=l_xeea lab=c1}
C {lab_pin.sym} 1140 2320 0 0 {name=l_xeeb lab=sond_e}
C {lab_pin.sym} 1260 2300 0 0 {name=l_xeey lab=evl_e}
C {sky130_stdcells/inv_1.sym} 1400 2300 0 0 {name=xebe VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 2300 0 0 {name=l_xebea lab=evl_e}
C {lab_pin.sym} 1440 2300 0 0 {name=l_xebey lab=evlb_e}
C {sky130_stdcells/or2_1.sym} 0 2500 0 0 {name=xrto VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} -60 2480 0 0 {name=l_xrtoa lab=c2b}
C {lab_pin.sym} -60 2520 0 0 {name=l_xrtob lab=crb}
C {lab_pin.sym} 60 2500 0 0 {name=l_xrtoy lab=rstt_o}
C {sky130_stdcells/nor3_1.sym} 200 2500 0 0 {name=xro VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 140 2460 0 0 {name=l_xroa lab=c2b}
C {lab_pin.sym} 140 2500 0 0 {name=l_xrob lab=crb_d}
C {lab_pin.sym} 140 2540 0 0 {name=l_xroc lab=rstt_o}
C {lab_pin.sym} 260 2500 0 0 {name=l_xroy lab=rsn_o}
C {sky130_stdcells/inv_2.sym} 400 2500 0 0 {name=xrdo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 2500 0 0 {name=l_xrdoa lab=rsn_o}
C {lab_pin.sym} 440 2500 0 0 {name=l_xrdoy lab=rst_o}
C {sky130_stdcells/buf_2.sym} 400 2560 0 0 {name=xrbo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 360 2560 0 0 {name=l_xrboa lab=rsn_o}
C {lab_pin.sym} 440 2560 0 0 {name=l_xrboy lab=rstb_o}
C {sky130_stdcells/inv_1.sym} 600 2500 0 0 {name=xrno VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 560 2500 0 0 {name=l_xrnoa lab=rst_o}
C {lab_pin.sym} 640 2500 0 0 {name=l_xrnoy lab=rstn_o}
C {sky130_stdcells/nand2_1.sym} 800 2500 0 0 {name=xsno VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 740 2480 0 0 {name=l_xsnoa lab=rstb_o}
C {lab_pin.sym} 740 2520 0 0 {name=l_xsnob lab=rstn_o}
C {lab_pin.sym} 860 2500 0 0 {name=l_xsnoy lab=son_o}
C {sky130_fd_pr/pfet_01v8.sym} 960 2460 0 0 {name=Mdlo1p W=0.84 L=1 model=pfet_01v8}
C {lab_pin.sym} 980 2490 0 0 {name=l_Mdlo1pd lab=sm_o}
C {lab_pin.sym} 940 2460 0 0 {name=l_Mdlo1pg lab=son_o}
C {lab_pin.sym} 980 2430 0 0 {name=l_Mdlo1ps lab=vdd}
C {lab_pin.sym} 980 2460 0 0 {name=l_Mdlo1pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 2540 0 0 {name=Mdlo1n W=0.42 L=1 model=nfet_01v8}
C {lab_pin.sym} 980 2510 0 0 {name=l_Mdlo1nd lab=sm_o}
C {lab_pin.sym} 940 2540 0 0 {name=l_Mdlo1ng lab=son_o}
C {lab_pin.sym} 980 2570 0 0 {name=l_Mdlo1ns lab=vss}
C {lab_pin.sym} 980 2540 0 0 {name=l_Mdlo1nb lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1010 2560 0 0 {name=Cdlo W=3.2 L=3.2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 1010 2530 0 0 {name=l_Cdlot lab=sm_o}
C {lab_pin.sym} 1010 2590 0 0 {name=l_Cdlob lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 2460 0 0 {name=Mdlo2p W=0.84 L=1 model=pfet_01v8}
C {lab_pin.sym} 1080 2490 0 0 {name=l_Mdlo2pd lab=sond_o}
C {lab_pin.sym} 1040 2460 0 0 {name=l_Mdlo2pg lab=sm_o}
C {lab_pin.sym} 1080 2430 0 0 {name=l_Mdlo2ps lab=vdd}
C {lab_pin.sym} 1080 2460 0 0 {name=l_Mdlo2pb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1060 2540 0 0 {name=Mdlo2n W=0.42 L=1 model=nfet_01v8}
C {lab_pin.sym} 1080 2510 0 0 {name=l_Mdlo2nd lab=sond_o}
C {lab_pin.sym} 1040 2540 0 0 {name=l_Mdlo2ng lab=sm_o}
C {lab_pin.sym} 1080 2570 0 0 {name=l_Mdlo2ns lab=vss}
C {lab_pin.sym} 1080 2540 0 0 {name=l_Mdlo2nb lab=vss}
C {sky130_stdcells/nor2_1.sym} 1200 2500 0 0 {name=xeo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1140 2480 0 0 {name=l_xeoa lab=c1b}
C {lab_pin.sym} 1140 2520 0 0 {name=l_xeob lab=sond_o}
C {lab_pin.sym} 1260 2500 0 0 {name=l_xeoy lab=evl_o}
C {sky130_stdcells/inv_1.sym} 1400 2500 0 0 {name=xebo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 2500 0 0 {name=l_xeboa lab=evl_o}
C {lab_pin.sym} 1440 2500 0 0 {name=l_xeboy lab=evlb_o}
T {slot end, break before make: the bottom-plate lines (rst and its complement, each from its own x2 driver, so both edges are sharp under the switch loads) move only once the top-plate line rstt has crossed the nor3 threshold,} 0 2600 0 0 0.2 0.2 {}
T {and evaluation starts only once rst is below and rstb above mid-supply, sensed on the lines themselves, then two long-channel inverters, the first loaded with 20 ff,} 0 2620 0 0 0.2 0.2 {}
T {for about 1 ns at tt (more at ss) that covers the rest of those edges under the switch loads; standard-vt devices, as in the delays above} 0 2640 0 0 0.2 0.2 {}
T {preamplifiers: on from d3 into the reset slot until d1 after their strobe} 1400 1800 0 0 0.25 0.25 {}
C {sky130_stdcells/inv_1.sym} 1400 1900 0 0 {name=xpree VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 1900 0 0 {name=l_xpreea lab=nbt}
C {lab_pin.sym} 1440 1900 0 0 {name=l_xpreey lab=pre_e}
C {sky130_stdcells/inv_1.sym} 1400 1700 0 0 {name=xpreo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1360 1700 0 0 {name=l_xpreoa lab=nat}
C {lab_pin.sym} 1440 1700 0 0 {name=l_xpreoy lab=pre_o}
T {starved delay ds, the strobe width, about 150 ns at 100 na} 0 2950 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3050 0 0 {name=Mdsps W=1 L=4 model=pfet_01v8}
C {lab_pin.sym} 20 3080 0 0 {name=l_Mdspsd lab=sp_ds}
C {lab_pin.sym} -20 3050 0 0 {name=l_Mdspsg lab=ibias}
C {lab_pin.sym} 20 3020 0 0 {name=l_Mdspss lab=vdd}
C {lab_pin.sym} 20 3050 0 0 {name=l_Mdspsb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 150 3050 0 0 {name=Mdspw W=0.42 L=0.15 model=pfet_01v8}
C {lab_pin.sym} 170 3080 0 0 {name=l_Mdspwd lab=rs}
C {lab_pin.sym} 130 3050 0 0 {name=l_Mdspwg lab=ck}
C {lab_pin.sym} 170 3020 0 0 {name=l_Mdspws lab=sp_ds}
C {lab_pin.sym} 170 3050 0 0 {name=l_Mdspwb lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 3050 0 0 {name=Mdsnw W=0.42 L=0.15 model=nfet_01v8}
C {lab_pin.sym} 320 3020 0 0 {name=l_Mdsnwd lab=rs}
C {lab_pin.sym} 280 3050 0 0 {name=l_Mdsnwg lab=ck}
C {lab_pin.sym} 320 3080 0 0 {name=l_Mdsnws lab=sn_ds}
C {lab_pin.sym} 320 3050 0 0 {name=l_Mdsnwb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 450 3050 0 0 {name=Mdsns W=1 L=4 model=nfet_01v8}
C {lab_pin.sym} 470 3020 0 0 {name=l_Mdsnsd lab=sn_ds}
C {lab_pin.sym} 430 3050 0 0 {name=l_Mdsnsg lab=vbn}
C {lab_pin.sym} 470 3080 0 0 {name=l_Mdsnss lab=vss}
C {lab_pin.sym} 470 3050 0 0 {name=l_Mdsnsb lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 3050 0 0 {name=Cds W=2 L=2 MF=1 model=cap_mim_m3_1}
C {lab_pin.sym} 600 3020 0 0 {name=l_Cdst lab=rs}
C {lab_pin.sym} 600 3080 0 0 {name=l_Cdsb lab=vss}
T {schmitt trigger} 750 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 3050 0 0 {name=Mdss1 W=0.42 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 770 3020 0 0 {name=l_Mdss1d lab=x_ds}
C {lab_pin.sym} 730 3050 0 0 {name=l_Mdss1g lab=rs}
C {lab_pin.sym} 770 3080 0 0 {name=l_Mdss1s lab=vss}
C {lab_pin.sym} 770 3050 0 0 {name=l_Mdss1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 3050 0 0 {name=Mdss2 W=0.42 L=0.5 model=nfet_01v8}
C {lab_pin.sym} 920 3020 0 0 {name=l_Mdss2d lab=cs}
C {lab_pin.sym} 880 3050 0 0 {name=l_Mdss2g lab=rs}
C {lab_pin.sym} 920 3080 0 0 {name=l_Mdss2s lab=x_ds}
C {lab_pin.sym} 920 3050 0 0 {name=l_Mdss2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1050 3050 0 0 {name=Mdss3 W=0.42 L=1 model=nfet_01v8}
C {lab_pin.sym} 1070 3020 0 0 {name=l_Mdss3d lab=vdd}
C {lab_pin.sym} 1030 3050 0 0 {name=l_Mdss3g lab=cs}
C {lab_pin.sym} 1070 3080 0 0 {name=l_Mdss3s lab=x_ds}
C {lab_pin.sym} 1070 3050 0 0 {name=l_Mdss3b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3050 0 0 {name=Mdss4 W=0.84 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 1220 3080 0 0 {name=l_Mdss4d lab=w_ds}
C {lab_pin.sym} 1180 3050 0 0 {name=l_Mdss4g lab=rs}
C {lab_pin.sym} 1220 3020 0 0 {name=l_Mdss4s lab=vdd}
C {lab_pin.sym} 1220 3050 0 0 {name=l_Mdss4b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1350 3050 0 0 {name=Mdss5 W=0.84 L=0.5 model=pfet_01v8}
C {lab_pin.sym} 1370 3080 0 0 {name=l_Mdss5d lab=cs}
C {lab_pin.sym} 1330 3050 0 0 {name=l_Mdss5g lab=rs}
C {lab_pin.sym} 1370 3020 0 0 {name=l_Mdss5s lab=w_ds}
C {lab_pin.sym} 1370 3050 0 0 {name=l_Mdss5b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3050 0 0 {name=Mdss6 W=0.42 L=1 model=pfet_01v8}
C {lab_pin.sym} 1520 3080 0 0 {name=l_Mdss6d lab=vss}
C {lab_pin.sym} 1480 3050 0 0 {name=l_Mdss6g lab=cs}
C {lab_pin.sym} 1520 3020 0 0 {name=l_Mdss6s lab=w_ds}
C {lab_pin.sym} 1520 3050 0 0 {name=l_Mdss6b lab=vdd}
C {sky130_stdcells/inv_1.sym} 1700 3050 0 0 {name=xcsb VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {lab_pin.sym} 1660 3050 0 0 {name=l_xcsba lab=cs}
C {lab_pin.sym} 1740 3050 0 0 {name=l_xcsby lab=csb}
T {estimated wire loads} 0 3300 0 0 0.25 0.25 {}
C {capa.sym} 0 3370 0 0 {name=cw1 value=2f}
C {lab_pin.sym} 0 3340 0 0 {name=lw1p lab=r1}
C {lab_pin.sym} 0 3400 0 0 {name=lw1m lab=vss}
C {capa.sym} 100 3370 0 0 {name=cw2 value=2f}
C {lab_pin.sym} 100 3340 0 0 {name=lw2p lab=r2}
C {lab_pin.sym} 100 3400 0 0 {name=lw2m lab=vss}
C {capa.sym} 200 3370 0 0 {name=cw3 value=2f}
C {lab_pin.sym} 200 3340 0 0 {name=lw3p lab=r3}
C {lab_pin.sym} 200 3400 0 0 {name=lw3m lab=vss}
C {capa.sym} 300 3370 0 0 {name=cw4 value=2f}
C {lab_pin.sym} 300 3340 0 0 {name=lw4p lab=rr}
C {lab_pin.sym} 300 3400 0 0 {name=lw4m lab=vss}
C {capa.sym} 400 3370 0 0 {name=cw5 value=2f}
C {lab_pin.sym} 400 3340 0 0 {name=lw5p lab=rs}
C {lab_pin.sym} 400 3400 0 0 {name=lw5m lab=vss}
C {capa.sym} 500 3370 0 0 {name=cw6 value=4f}
C {lab_pin.sym} 500 3340 0 0 {name=lw6p lab=c1}
C {lab_pin.sym} 500 3400 0 0 {name=lw6m lab=vss}
C {capa.sym} 600 3370 0 0 {name=cw7 value=4f}
C {lab_pin.sym} 600 3340 0 0 {name=lw7p lab=c2}
C {lab_pin.sym} 600 3400 0 0 {name=lw7m lab=vss}
C {capa.sym} 700 3370 0 0 {name=cw8 value=4f}
C {lab_pin.sym} 700 3340 0 0 {name=lw8p lab=c3}
C {lab_pin.sym} 700 3400 0 0 {name=lw8m lab=vss}
C {capa.sym} 800 3370 0 0 {name=cw9 value=4f}
C {lab_pin.sym} 800 3340 0 0 {name=lw9p lab=cr}
C {lab_pin.sym} 800 3400 0 0 {name=lw9m lab=vss}
C {capa.sym} 900 3370 0 0 {name=cw10 value=3f}
C {lab_pin.sym} 900 3340 0 0 {name=lw10p lab=cs}
C {lab_pin.sym} 900 3400 0 0 {name=lw10m lab=vss}
C {capa.sym} 0 3520 0 0 {name=cw11 value=6f}
C {lab_pin.sym} 0 3490 0 0 {name=lw11p lab=ck}
C {lab_pin.sym} 0 3550 0 0 {name=lw11m lab=vss}
C {capa.sym} 100 3520 0 0 {name=cw12 value=6f}
C {lab_pin.sym} 100 3490 0 0 {name=lw12p lab=ckb}
C {lab_pin.sym} 100 3550 0 0 {name=lw12m lab=vss}
C {capa.sym} 200 3520 0 0 {name=cw13 value=2f}
C {lab_pin.sym} 200 3490 0 0 {name=lw13p lab=c1b}
C {lab_pin.sym} 200 3550 0 0 {name=lw13m lab=vss}
C {capa.sym} 300 3520 0 0 {name=cw14 value=2f}
C {lab_pin.sym} 300 3490 0 0 {name=lw14p lab=c2b}
C {lab_pin.sym} 300 3550 0 0 {name=lw14m lab=vss}
C {capa.sym} 400 3520 0 0 {name=cw15 value=2f}
C {lab_pin.sym} 400 3490 0 0 {name=lw15p lab=c3b}
C {lab_pin.sym} 400 3550 0 0 {name=lw15m lab=vss}
C {capa.sym} 500 3520 0 0 {name=cw16 value=2f}
C {lab_pin.sym} 500 3490 0 0 {name=lw16p lab=crb}
C {lab_pin.sym} 500 3550 0 0 {name=lw16m lab=vss}
C {capa.sym} 600 3520 0 0 {name=cw17 value=2f}
C {lab_pin.sym} 600 3490 0 0 {name=lw17p lab=nat}
C {lab_pin.sym} 600 3550 0 0 {name=lw17m lab=vss}
C {capa.sym} 700 3520 0 0 {name=cw18 value=2f}
C {lab_pin.sym} 700 3490 0 0 {name=lw18p lab=nbt}
C {lab_pin.sym} 700 3550 0 0 {name=lw18m lab=vss}
C {capa.sym} 800 3520 0 0 {name=cw19 value=1f}
C {lab_pin.sym} 800 3490 0 0 {name=lw19p lab=cr_d}
C {lab_pin.sym} 800 3550 0 0 {name=lw19m lab=vss}
C {capa.sym} 900 3520 0 0 {name=cw20 value=1f}
C {lab_pin.sym} 900 3490 0 0 {name=lw20p lab=crb_d}
C {lab_pin.sym} 900 3550 0 0 {name=lw20m lab=vss}
C {capa.sym} 0 3670 0 0 {name=cw21 value=1f}
C {lab_pin.sym} 0 3640 0 0 {name=lw21p lab=son_e}
C {lab_pin.sym} 0 3700 0 0 {name=lw21m lab=vss}
C {capa.sym} 100 3670 0 0 {name=cw22 value=1f}
C {lab_pin.sym} 100 3640 0 0 {name=lw22p lab=son_o}
C {lab_pin.sym} 100 3700 0 0 {name=lw22m lab=vss}
C {capa.sym} 200 3670 0 0 {name=cw23 value=1f}
C {lab_pin.sym} 200 3640 0 0 {name=lw23p lab=csb}
C {lab_pin.sym} 200 3700 0 0 {name=lw23m lab=vss}
C {capa.sym} 300 3670 0 0 {name=cw24 value=4f}
C {lab_pin.sym} 300 3640 0 0 {name=lw24p lab=ibias}
C {lab_pin.sym} 300 3700 0 0 {name=lw24m lab=vss}
C {capa.sym} 400 3670 0 0 {name=cw25 value=4f}
C {lab_pin.sym} 400 3640 0 0 {name=lw25p lab=vbn}
C {lab_pin.sym} 400 3700 0 0 {name=lw25m lab=vss}
C {capa.sym} 500 3670 0 0 {name=cw26 value=3f}
C {lab_pin.sym} 500 3640 0 0 {name=lw26p lab=dq_dr}
C {lab_pin.sym} 500 3700 0 0 {name=lw26m lab=vss}
C {capa.sym} 600 3670 0 0 {name=cw27 value=2f}
C {lab_pin.sym} 600 3640 0 0 {name=lw27p lab=dqn_dr}
C {lab_pin.sym} 600 3700 0 0 {name=lw27m lab=vss}
C {capa.sym} 700 3670 0 0 {name=cw28 value=1f}
C {lab_pin.sym} 700 3640 0 0 {name=lw28p lab=rstn_e}
C {lab_pin.sym} 700 3700 0 0 {name=lw28m lab=vss}
C {capa.sym} 800 3670 0 0 {name=cw29 value=1f}
C {lab_pin.sym} 800 3640 0 0 {name=lw29p lab=rstn_o}
C {lab_pin.sym} 800 3700 0 0 {name=lw29m lab=vss}
C {capa.sym} 900 3670 0 0 {name=cw30 value=1f}
C {lab_pin.sym} 900 3640 0 0 {name=lw30p lab=sond_e}
C {lab_pin.sym} 900 3700 0 0 {name=lw30m lab=vss}
C {capa.sym} 1000 3670 0 0 {name=cw31 value=1f}
C {lab_pin.sym} 1000 3640 0 0 {name=lw31p lab=sond_o}
C {lab_pin.sym} 1000 3700 0 0 {name=lw31m lab=vss}
C {capa.sym} 1100 3670 0 0 {name=cw32 value=1f}
C {lab_pin.sym} 1100 3640 0 0 {name=lw32p lab=rsn_e}
C {lab_pin.sym} 1100 3700 0 0 {name=lw32m lab=vss}
C {capa.sym} 1200 3670 0 0 {name=cw33 value=1f}
C {lab_pin.sym} 1200 3640 0 0 {name=lw33p lab=rsn_o}
C {lab_pin.sym} 1200 3700 0 0 {name=lw33m lab=vss}
C {capa.sym} 1300 3670 0 0 {name=cw34 value=1f}
C {lab_pin.sym} 1300 3640 0 0 {name=lw34p lab=sm_e}
C {lab_pin.sym} 1300 3700 0 0 {name=lw34m lab=vss}
C {capa.sym} 1400 3670 0 0 {name=cw35 value=1f}
C {lab_pin.sym} 1400 3640 0 0 {name=lw35p lab=sm_o}
C {lab_pin.sym} 1400 3700 0 0 {name=lw35m lab=vss}
