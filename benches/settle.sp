cunning-pair first integrator: settling of the largest step within its phase

.include ../build/bias.spice
.include ../build/clkgen.spice
.include ../build/integ1.spice
.include ../build/dacunit.spice
.include ../build/integ2.spice
.include ../build/ota1.spice
.include ../build/ota2.spice
.include ../build/ladder.spice

.param tclk = 62.5u
.param step_in = 0.8
.param cycles = 22
.param clear_time = {16 * tclk + 2u}
.param step_time = {cycles * tclk + 2u}

* bias, clock generator and ladder
xbias ib1 ib1o ib2 ib2o ibq ibqo ibd vdd 0 bias
xclkgen clk ibd half lclk strobe_e strobe_o
+ pa pab pat pb pbb pbt rst_e rstb_e rstt_e evl_e evlb_e
+ pa_o pab_o pat_o pb_o pbb_o pbt_o rst_o rstb_o rstt_o evl_o evlb_o pre_e pre_o vdd 0 clkgen
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ dac2ep dac2en dac2op dac2on
+ 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 vdd 0 ladder

* integrator under test, DAC1 at code 0
xinteg1 vinp vinn vrefp vrefn tap7 tap3 0 0 0 0 0 0 0 0
+ pa pab pat pb pbb pbt clr y1p y1n ib1 vdd 0 integ1

* next stage as load, its chop from a bench source
xinteg2 y1p y1n tap7 tap7 dac2op dac2on tap7 tap3
+ pa pab pat pb pbb pbt chop clr y2p y2n ib2 vdd 0 integ2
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

* supply and references
Vdd vdd 0 PWL(0 0 10u {vdd})
Vrefp vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 100
Crefp vrefp 0 100p
Vrefn vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 100
Crefn vrefn 0 100p

* input
* Held at the level of DAC1 code 0 (-0.8 V), so the released integrator stays
* near zero, then stepped to full scale in the last phase A.
Vinp vinp_source 0 PWL(0 0.5 {step_time} 0.5 {step_time + 10n} {0.9 + step_in / 2})
Rinp vinp_source vinp 1k
Vinn vinn_source 0 PWL(0 1.3 {step_time} 1.3 {step_time + 10n} {0.9 - step_in / 2})
Rinn vinn_source vinn 1k

* clock, clear and chop
* The clear outlasts the OTA common-mode start (0.8 ms at ss) and ends six
* periods before the step, which brings the OTA inputs back to vcmi from the
* output common mode where the short across Ci holds them.
* The clock stops after its last period and holds the step's phase B open. The
* output at the time the top plates would open at 16 kHz is compared with its
* own value 125 us later, so both readings share one history.
Vclk clk_source 0 PULSE(0 {vdd} {tclk} 5n 5n {tclk / 2 - 5n} {tclk} {cycles})
Rclk clk_source clk 100
Vclr clr_source 0 PWL(0 {vdd} {clear_time} {vdd} {clear_time + 10n} 0)
Rclr clr_source clr 100
Vchop chop_source 0 PULSE(0 {vdd} {tclk + 0.4u} 1n 1n {tclk} {2 * tclk} {cycles / 2})
Rchop chop_source chop 100

.tran 1u 1.57m 0 1u uic

.control
set num_threads=1
save vdd clk pbt y1p y1n
run
let vh = v(vdd)[length(v(vdd)) - 1] / 2

* top plates open at d_s after the clock rises
meas tran t_rise when v(clk)=$&vh rise=last
meas tran t_open when v(pbt)=$&vh fall=1 from=$&t_rise
meas tran t_fall when v(clk)=$&vh fall=last
let t_end = t_open + 62.5u
let t_final = t_end + 125u

* before the step, at the 16 kHz opening, and final
meas tran y1p_start find v(y1p) at=$&t_fall
meas tran y1n_start find v(y1n) at=$&t_fall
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
