comparator offset referred to v, through the summing capacitors of the even quantizer

.include ../build/clkgen.spice
.include ../build/comparator.spice
.include ../build/quantizer.spice
.include ../build/ladder.spice

.param tclk = 62.5u
.param tfirst = 30u
.param first = 1
.param decisions = 7
.param first_step = 24m
.param vcm = 0.9
.param tstop = {tfirst + (first + decisions - 1)*tclk + 1u}

* With every loop term at zero, comparator k fires once its threshold t_k falls
* below -o_k, where o_k is its offset referred to v. A successive approximation
* on each threshold pair raises t_k after the comparator fired and lowers it
* otherwise, by half the previous step, so that t_k ends within 0.4 mV of -o_k.
* The servos move after the strobe has ended and before the B capacitors return
* to their thresholds; the gate's area is 80 ns.
.param dmove = 0.2u
Vgate gate 0 PULSE(0 1 {tfirst + first*tclk + dmove} 20n 20n 60n {tclk})
.func after(t) {floor((t - tfirst - dmove + 50n)/tclk)}
.func stepsize(m) {m < first ? 0 : first_step*pow(0.5, m - first)}
.func servo(q, t) {1n*stepsize(after(t))*tanh(20*(q/vdd - 0.5))*v(gate)/80n}

Bservo1 0 t1 I = servo(v(q1), time)
Bservo2 0 t2 I = servo(v(q2), time)
Bservo3 0 t3 I = servo(v(q3), time)
Bservo4 0 t4 I = servo(v(q4), time)
Bservo5 0 t5 I = servo(v(q5), time)
Bservo6 0 t6 I = servo(v(q6), time)
Bservo7 0 t7 I = servo(v(q7), time)
Ct1 t1 0 1n
Ct2 t2 0 1n
Ct3 t3 0 1n
Ct4 t4 0 1n
Ct5 t5 0 1n
Ct6 t6 0 1n
Ct7 t7 0 1n

* threshold pins around the ladder midpoint, with the ladder's source impedance
Bt1p t1p_source 0 V = vcm + v(t1)/2
Bt1n t1n_source 0 V = vcm - v(t1)/2
Bt2p t2p_source 0 V = vcm + v(t2)/2
Bt2n t2n_source 0 V = vcm - v(t2)/2
Bt3p t3p_source 0 V = vcm + v(t3)/2
Bt3n t3n_source 0 V = vcm - v(t3)/2
Bt4p t4p_source 0 V = vcm + v(t4)/2
Bt4n t4n_source 0 V = vcm - v(t4)/2
Bt5p t5p_source 0 V = vcm + v(t5)/2
Bt5n t5n_source 0 V = vcm - v(t5)/2
Bt6p t6p_source 0 V = vcm + v(t6)/2
Bt6n t6n_source 0 V = vcm - v(t6)/2
Bt7p t7p_source 0 V = vcm + v(t7)/2
Bt7n t7n_source 0 V = vcm - v(t7)/2
Rt1p t1p_source t1p 400k
Rt1n t1n_source t1n 400k
Rt2p t2p_source t2p 400k
Rt2n t2n_source t2n 400k
Rt3p t3p_source t3p 400k
Rt3n t3n_source t3n 400k
Rt4p t4p_source t4p 400k
Rt4n t4n_source t4n 400k
Rt5p t5p_source t5p 400k
Rt5n t5n_source t5n 400k
Rt6p t6p_source t6p 400k
Rt6n t6n_source t6n 400k
Rt7p t7p_source t7p 400k
Rt7n t7n_source t7n 400k

* supply ramp from zero, as in the whole circuit
Vdd vdd 0 PWL(0 0 10u {vdd})

* references with a board source impedance and bypass
Vrefp vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 100
Crefp vrefp 0 100p
Vrefn vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 100
Crefn vrefn 0 100p

* 16 kHz clock, 5 ns edges
Vclk clk_source 0 PULSE(0 {vdd} {tfirst} 5n 5n {tclk/2 - 5n} {tclk})
Rclk clk_source clk 100

* bias branches as kit nmos mirror outputs
Iref 0 nref 100n
XMref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMclk ibias_clk nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMquant ibias_quant nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwbias_clk ibias_clk 0 10f
cwbias_quant ibias_quant 0 10f

xclkgen clk ibias_clk half lclk strobe_e strobe_o
+ pa_e pab_e pat_e pb_e pbb_e pbt_e rst_e rstb_e rstt_e evl_e evlb_e
+ pa_o pab_o pat_o pb_o pbb_o pbt_o rst_o rstb_o rstt_o evl_o evlb_o pre_e pre_o
+ vdd 0 clkgen

* integrator and odd-path loads on the clock generator, estimated
cpa_e pa_e 0 50f
cpab_e pab_e 0 50f
cpat_e pat_e 0 50f
cpb_e pb_e 0 50f
cpbb_e pbb_e 0 50f
cpbt_e pbt_e 0 50f
cpa_o pa_o 0 50f
cpab_o pab_o 0 50f
cpat_o pat_o 0 50f
cpb_o pb_o 0 50f
cpbb_o pbb_o 0 50f
cpbt_o pbt_o 0 50f
crst_o rst_o 0 50f
crstb_o rstb_o 0 50f
crstt_o rstt_o 0 50f
cevl_o evl_o 0 50f
cevlb_o evlb_o 0 50f
cstrobe_o strobe_o 0 50f
cpre_o pre_o 0 20f
clclk lclk 0 60f
chalf half 0 5f

* ladder for the summing reset level and the DAC2 node, both muxes parked at code 4
Xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ dac2ep dac2en dac2op dac2on
+ 0 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 vdd 0 ladder
cdac2ep dac2ep 0 10f
cdac2en dac2en 0 10f
cdac2op dac2op 0 10f
cdac2on dac2on 0 10f

* OTA outputs at their common mode, the DAC2 node on the ladder midpoint
Vmid mid_source 0 {vcm}
Ry1p mid_source y1p 3k
Ry1n mid_source y1n 3k
Ry2p mid_source y2p 3k
Ry2n mid_source y2n 3k
Ry2xp mid_source y2xp 3k
Ry2xn mid_source y2xn 3k
cy1p y1p 0 210f
cy1n y1n 0 210f
cy2p y2p 0 565f
cy2n y2n 0 565f
cy2xp y2xp 0 390f
cy2xn y2xn 0 390f

Xdut y1p y1n y2p y2n y2xp y2xn tap7 tap7
+ t1p t1n t2p t2n t3p t3n t4p t4n t5p t5n t6p t6n t7p t7n
+ tap5 rst_e rstb_e rstt_e evl_e evlb_e strobe_e pre_e ibias_quant q1 q2 q3 q4 q5 q6 q7 vdd 0 quantizer

* logic inputs behind the bridges
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f

* With the MIM loads on the StrongARM outputs the truncation-error test follows
* the regeneration, and seeds 1 to 8 read within 0.9 mV of a run at reltol 1e-4
* without bypass at trtol 1, at a third of its cost.
.options method=gear reltol=1e-3 bypass=1 trtol=7
.tran 1u {tstop} 0 2u uic

.control
set num_threads=1
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(xdut.x4.sp) v(xdut.x4.sn)
run
let input = v(xdut.x4.sp) - v(xdut.x4.sn)
let last = length(v(t4)) - 1

* gain from the threshold to the comparator input, over the first step
let tbefore = 30u + 62.5u - 20n
let tafter = tbefore + 62.5u
meas tran t4_before find v(t4) at=$&tbefore
meas tran t4_after find v(t4) at=$&tafter
meas tran input_before find input at=$&tbefore
meas tran input_after find input at=$&tafter
let alpha = -3*(input_after - input_before)/(t4_after - t4_before)

* offsets referred to v; comparator 4 is the row's figure, the others are reported
let offset1_mv = -1000*v(t1)[last]
let offset2_mv = -1000*v(t2)[last]
let offset3_mv = -1000*v(t3)[last]
let offset_mv = -1000*v(t4)[last]
let offset5_mv = -1000*v(t5)[last]
let offset6_mv = -1000*v(t6)[last]
let offset7_mv = -1000*v(t7)[last]
let input_offset_mv = offset_mv*alpha/3
print alpha input_offset_mv offset_mv
print offset1_mv offset2_mv offset3_mv offset5_mv offset6_mv offset7_mv
.endc

.end
