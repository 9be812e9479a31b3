cunning-pair drawn first integrator: settling of the largest step within its phase, between bench sources

.include ../build/integ1.spice
.include ../build/dacunit.spice
.include ../build/ota1.spice

.param tclk = 62.5u
.param step_in = 0.8
.param cycles = 22
.param clear_time = {16 * tclk + 2u}
.param step_time = {cycles * tclk + 2u}

* The phase edges are the clock generator's at ss, D1, D2 and D3 after each
* clock edge. Its D3 is the latest of the three corners, so phase B is
* shortest there (30.73 us against 30.79 at tt and 30.82 at ff).
.param d1 = 426n
.param d2 = 683n
.param d3 = 942n
.param edge = 1n

* integrator under test, DAC1 at code 0
xinteg1 vinp vinn vrefp vrefn tap7 tap3 0 0 0 0 0 0 0 0
+ pa pab pat pb pbb pbt clr y1p y1n ib1 vdd 0 integ1

* bias
* 100 nA into a kit nmos mirror, the size of the bias block's outputs
Iref 0 nref 100n
XMref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
XMout ib1 nref 0 0 sky130_fd_pr__nfet_01v8 L=8 W=1.6 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78

* supply and references
Vdd vdd 0 PWL(0 0 10u {vdd})
Vrefp vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 100
Crefp vrefp 0 100p
Vrefn vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 100
Crefn vrefn 0 100p

* ladder
XR1 vrefn tap1 0 sky130_fd_pr__res_high_po W=0.69 L=241 mult=1 m=1
XR2 tap1 tap2 0 sky130_fd_pr__res_high_po W=0.69 L=241 mult=1 m=1
XR3 tap2 tap3 0 sky130_fd_pr__res_high_po W=0.69 L=241 mult=1 m=1
XR4 tap3 tap4 0 sky130_fd_pr__res_high_po W=0.69 L=241 mult=1 m=1
XR5 tap4 tap5 0 sky130_fd_pr__res_high_po W=0.69 L=241 mult=1 m=1
XR6 tap5 tap6 0 sky130_fd_pr__res_high_po W=0.69 L=241 mult=1 m=1
XR7 tap6 tap7 0 sky130_fd_pr__res_high_po W=0.69 L=241 mult=1 m=1
XR8 tap7 tap8 0 sky130_fd_pr__res_high_po W=0.69 L=241 mult=1 m=1
XR9 tap8 tap9 0 sky130_fd_pr__res_high_po W=0.69 L=241 mult=1 m=1
XR10 tap9 tap10 0 sky130_fd_pr__res_high_po W=0.69 L=241 mult=1 m=1
XR11 tap10 tap11 0 sky130_fd_pr__res_high_po W=0.69 L=241 mult=1 m=1
XR12 tap11 tap12 0 sky130_fd_pr__res_high_po W=0.69 L=241 mult=1 m=1
XR13 tap12 tap13 0 sky130_fd_pr__res_high_po W=0.69 L=241 mult=1 m=1
XR14 tap13 vrefp 0 sky130_fd_pr__res_high_po W=0.69 L=241 mult=1 m=1

* next stage: integ2's C1
* C1 takes y1 in phase B and DAC2 of the odd path in phase A, at code 3 (tap6
* and tap8) as the clear holds it. Its top plate stays on vcmi, where ota2's
* summing node stands in phase A.
XC1p tap3 c1p sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
XC1n tap3 c1n sky130_fd_pr__cap_mim_m3_1 W=9.85 L=9.85 MF=1 m=1
XMb1pn c1p pb y1p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb1pp c1p pbb y1p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1pn c1p pa tap6 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1pp c1p pab tap6 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb1nn c1n pb y1n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb1np c1n pbb y1n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1nn c1n pa tap8 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMd1np c1n pab tap8 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* quantizer summing capacitors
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

* y1 route between the integrators and the quantizer
cw_y1p y1p 0 8f
cw_y1n y1n 0 8f

* input
* Held at the level of DAC1 code 0 (-0.8 V), so the released integrator stays
* near zero, then stepped to full scale in the last phase A.
Vinp vinp_source 0 PWL(0 0.5 {step_time} 0.5 {step_time + 10n} {0.9 + step_in / 2})
Rinp vinp_source vinp 1k
Vinn vinn_source 0 PWL(0 1.3 {step_time} 1.3 {step_time + 10n} {0.9 - step_in / 2})
Rinn vinn_source vinn 1k

* even-path phases
* Each phase has 1 ns edges through 5 kohm, between the pull-down and pull-up
* resistance of the kit inv_1 that drives it at ss (about 2.5 and 8 kohm).
* The phases stop after the last period and hold the step's phase B open. The
* output at the time the top plates would open at 16 kHz is compared with its
* own value 125 us later, so both readings share one history.
Vpat pat_source 0 PULSE(0 {vdd} {tclk + d3} {edge} {edge} {tclk / 2 + d1 - d3 - edge} {tclk} {cycles})
Vpa pa_source 0 PULSE(0 {vdd} {tclk + d3} {edge} {edge} {tclk / 2 + d2 - d3 - edge} {tclk} {cycles})
Vpab pab_source 0 PULSE({vdd} 0 {tclk + d3} {edge} {edge} {tclk / 2 + d2 - d3 - edge} {tclk} {cycles})
Vpbt pbt_source 0 PULSE({vdd} 0 {tclk + d1} {edge} {edge} {tclk / 2 + d3 - d1 - edge} {tclk} {cycles})
Vpb pb_source 0 PULSE({vdd} 0 {tclk + d2} {edge} {edge} {tclk / 2 + d3 - d2 - edge} {tclk} {cycles})
Vpbb pbb_source 0 PULSE(0 {vdd} {tclk + d2} {edge} {edge} {tclk / 2 + d3 - d2 - edge} {tclk} {cycles})
Rpat pat_source pat 5k
Rpa pa_source pa 5k
Rpab pab_source pab 5k
Rpbt pbt_source pbt 5k
Rpb pb_source pb 5k
Rpbb pbb_source pbb 5k

* clear
* The clear outlasts the OTA common-mode start (0.8 ms at ss) and ends six
* periods before the step, which brings the OTA inputs back to vcmi from the
* output common mode where the short across Ci holds them.
Vclr clr_source 0 PWL(0 {vdd} {clear_time} {vdd} {clear_time + 10n} 0)
Rclr clr_source clr 100

.tran 1u 1.57m 0 1u uic

.control
set num_threads=1
save vdd pat pbt y1p y1n
run
let vh = v(vdd)[length(v(vdd)) - 1] / 2

* top plates of phase A open before the step phase, those of phase B at its end
meas tran t_start when v(pat)=$&vh fall=last
meas tran t_open when v(pbt)=$&vh fall=last
let t_end = t_open + 62.5u
let t_final = t_end + 125u

* before the step, at the 16 kHz opening, and final
meas tran y1p_start find v(y1p) at=$&t_start
meas tran y1n_start find v(y1n) at=$&t_start
meas tran y1p_end find v(y1p) at=$&t_end
meas tran y1n_end find v(y1n) at=$&t_end
meas tran y1p_final find v(y1p) at=$&t_final
meas tran y1n_final find v(y1n) at=$&t_final

let step_v = (y1p_final - y1n_final) - (y1p_start - y1n_start)
let error_pct = 100 * abs((y1p_end - y1n_end) - (y1p_final - y1n_final)) / abs(step_v)
let cm_v = (y1p_start + y1n_start) / 2
print error_pct cm_v step_v
.endc

.end
