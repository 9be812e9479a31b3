cunning-pair first integrator: settling of the largest step within its phase

.include ../build/bias.spice
.include ../build/clkgen.spice
.include ../build/integ1.spice
.include ../build/dacunit.spice
.include ../build/integ2.spice
.include ../build/ota1.spice
.include ../build/ota2.spice
.include ../build/ladder.spice

* The largest step is 0.68 V differential: a -3 dBFS peak input (0.566 V)
* against DAC1 code 0 (-0.8 V), halved by cs/ci. The same stage runs twice,
* at the 16 kHz clock and at a 4 kHz clock whose 125 us phase (about 100 time
* constants) gives the final value, and each is read when its top plates open.
* integ2, the load, takes its chop from a bench source in place of the logic.
.param step_in = 0.566

.subckt stage clk chop clr vinp vinn vrefp vrefn y1p y1n vdd vss
xbias ib1 ib1o ib2 ib2o ibq ibqo ibd vdd vss bias
xclkgen clk ibd half lclk strobe_e strobe_o
+ pa pab pat pb pbb pbt rst_e rstb_e rstt_e evl_e evlb_e
+ pa_o pab_o pat_o pb_o pbb_o pbt_o rst_o rstb_o rstt_o evl_o evlb_o vdd vss clkgen
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ dac2ep dac2en dac2op dac2on
+ vss vss vss vdd vss vss vss vss vss vss vss vdd vss vss vss vss vdd vss ladder
xinteg1 vinp vinn vrefp vrefn tap7 tap3 vss vss vss vss vss vss vss vss
+ pa pab pat pb pbb pbt clr y1p y1n ib1 vdd vss integ1
xinteg2 y1p y1n tap7 tap7 dac2op dac2on tap7 tap3
+ pa pab pat pb pbb pbt chop clr y2p y2n ib2 vdd vss integ2

* the seven summing capacitors A per side on y1
XCap1 y1p tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCap2 y1p tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCap3 y1p tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCap4 y1p tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCap5 y1p tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCap6 y1p tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCap7 y1p tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCan1 y1n tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCan2 y1n tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCan3 y1n tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCan4 y1n tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCan5 y1n tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCan6 y1n tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
XCan7 y1n tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=1
.ends stage

Vdd vdd 0 PWL(0 0 10u {vdd})
Vrefp vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 100
Crefp vrefp 0 100p
Vrefn vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 100
Crefn vrefn 0 100p
Vinp vinp_source 0 {0.9 + step_in / 2}
Rinp vinp_source vinp 1k
Vinn vinn_source 0 {0.9 - step_in / 2}
Rinn vinn_source vinn 1k

* fast: phase A 62.5 to 93.75 us, phase B to 125 us; clear released in phase A
Vclk clk_source 0 PULSE(0 {vdd} 62.5u 5n 5n 31.245u 62.5u)
Rclk clk_source clk 100
Vclr clr_source 0 PWL(0 {vdd} 70u {vdd} 70.1u 0)
Rclr clr_source clr 100
Vchop chop_source 0 PULSE(0 {vdd} 62.9u 1n 1n 62.5u 125u)
Rchop chop_source chop 100
xfast clk chop clr vinp vinn vrefp vrefn y1p y1n vdd 0 stage

* slow: phase A 125 to 250 us, phase B to 375 us
Vslow slow_source 0 PULSE(0 {vdd} 125u 5n 5n 124.995u 250u)
Rslow slow_source slow 100
Vsclr sclr_source 0 PWL(0 {vdd} 140u {vdd} 140.1u 0)
Rsclr sclr_source sclr 100
Vschop schop_source 0 PULSE(0 {vdd} 125.4u 1n 1n 250u 500u)
Rschop schop_source schop 100
xslow slow schop sclr vinp vinn vrefp vrefn z1p z1n vdd 0 stage

.tran 1u 376u 0 1u uic
.meas tran y1p_start find v(y1p) at=93.7u
.meas tran y1n_start find v(y1n) at=93.7u
.meas tran y1p_end find v(y1p) at=125u
.meas tran y1n_end find v(y1n) at=125u
.meas tran z1p_start find v(z1p) at=249.9u
.meas tran z1n_start find v(z1n) at=249.9u
.meas tran z1p_final find v(z1p) at=375u
.meas tran z1n_final find v(z1n) at=375u
.meas tran step_v param='z1p_final - z1n_final - z1p_start + z1n_start'
.meas tran fast_step_v param='y1p_end - y1n_end - y1p_start + y1n_start'
.meas tran error_pct param='100 * abs(fast_step_v - step_v) / abs(step_v)'
.end
