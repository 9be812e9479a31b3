cunning-pair second integrator: transfer coefficients and hold transient

.include ../build/bias.spice
.include ../build/clkgen.spice
.include ../build/integ2.spice
.include ../build/ota2.spice
.include ../build/ladder.spice

.param tclk = 62.5u
.param clear_time = {16 * tclk + 40u}

* bias, clock generator and ladder
xbias ib1e ib1o ib2e ib2o ibqe ibqo ibd vdd 0 bias
xclkgen clk ibd half lclk strobe_e strobe_o
+ pa pab pat pb pbb pbt rst_e rstb_e rstt_e evl_e evlb_e
+ pa_o pab_o pat_o pb_o pbb_o pbt_o rst_o rstb_o rstt_o evl_o evlb_o pre_e pre_o vdd 0 clkgen
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ dac2ep dac2en dac2op dac2on
+ 0 0 0 vdd 0 0 0 0 0 0 0 vdd 0 0 0 0 vdd 0 ladder

* unused bias branches into diode loads
Xl1 ib1e ib1e vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1
Xl2 ib1o ib1o vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1
Xl5 ibqe ibqe vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1
Xl6 ibqo ibqo vdd vdd sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1

* integrator under test, even path
xdut y1p y1n y2xp y2xn dacxp dacxn tap7 tap3
+ pa pab pat pb pbb pbt chop_e clr y2p y2n ib2e vdd 0 integ2

* odd path's integrator, which samples y2 on its c2
xodd y1op y1on y2p y2n tap7 tap7 tap7 tap3
+ pa_o pab_o pat_o pb_o pbb_o pbt_o chop_o clr y2op y2on ib2o vdd 0 integ2
cw_y2op y2op 0 15f
cw_y2on y2on 0 15f
Cload_op y2op 0 0.5p
Cload_on y2on 0 0.5p

* chop registers as in the logic: toggle at lclk of the path entering phase a
* Digital registers behind bridges, as the logic is. A kit flip-flop here
* flipped its state within one solver step at the wide steps of the hold phase.
ain [lclk half] [d_lclk d_half] chop_in
.model chop_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)
anexte [d_chope d_half] d_nexte chop_xor
anexto [d_chopo d_half] d_nexto chop_xnor
.model chop_xor d_xor(rise_delay=100p fall_delay=100p)
.model chop_xnor d_xnor(rise_delay=100p fall_delay=100p)
affe d_nexte d_lclk null null d_chope d_chopeb chop_ff
affo d_nexto d_lclk null null d_chopo d_chopob chop_ff
.model chop_ff d_dff(clk_delay=400p)
aout [d_chopeb d_chopob] [chopeb chopob] chop_out
.model chop_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=2f t_rise=1n t_fall=1n)
xchope chopeb 0 0 vdd vdd chop_e sky130_fd_sc_hd__inv_1
xchopo chopob 0 0 vdd vdd chop_o sky130_fd_sc_hd__inv_1
cw_chop_e chop_e 0 20f
cw_chop_o chop_o 0 20f

* own quantizer on y2: seven a units a side, lumped with their b and c units
* and the comparator inputs (about 80 ff each at an input loss of 0.48)
XMar_pn ap rst_e y2p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMar_pp ap rstb_e y2p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMar_nn an rst_e y2n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMar_np an rstb_e y2n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMae_pn ap evl_e y1p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMae_pp ap evlb_e y1p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMae_nn an evl_e y1n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
XMae_np an evlb_e y1n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XCa_p qep ap sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=7
XCa_n qen an sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=7
XCbc_p qep tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=14
XCbc_n qen tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=14
Cin_ep qep 0 560f
Cin_en qen 0 560f
XMt_ep qep rstt_e tap5 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=7
XMt_en qen rstt_e tap5 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=7

* rest of the quantizer's switch gates on the slot lines, estimated
crst_e rst_e 0 50f
crstb_e rstb_e 0 50f
crstt_e rstt_e 0 50f
cevl_e evl_e 0 50f
cevlb_e evlb_e 0 50f
crst_o rst_o 0 50f
crstb_o rstb_o 0 50f
crstt_o rstt_o 0 50f
cevl_o evl_o 0 50f
cevlb_o evlb_o 0 50f

* odd path's quantizer: fourteen b and c units a side on y2 in its evaluation
XMbr_pn bp rst_o tap7 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=8
XMbr_pp bp rstb_o tap7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=8
XMbr_nn bn rst_o tap7 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=8
XMbr_np bn rstb_o tap7 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=8
XMbe_pn bp evl_o y2p 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=8
XMbe_pp bp evlb_o y2p vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=8
XMbe_nn bn evl_o y2n 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 m=8
XMbe_np bn evlb_o y2n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=8
XCbc_op qop bp sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=14
XCbc_on qon bn sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=14
XCa_op qop tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=7
XCa_on qon tap7 sky130_fd_pr__cap_mim_m3_1 W=3.4 L=3.4 MF=1 m=7
Cin_op qop 0 560f
Cin_on qon 0 560f
XMt_op qop rstt_o tap5 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=7
XMt_on qon rstt_o tap5 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=7

* cross-coupling route
cw_y2p y2p 0 15f
cw_y2n y2n 0 15f

* supply and references
Vdd vdd 0 PWL(0 0 10u {vdd})
Vrefp vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 100
Crefp vrefp 0 100p
Vrefn vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 100
Crefn vrefn 0 100p

* clock and clear
Vclk clk_source 0 PULSE(0 {vdd} {tclk} 5n 5n {tclk / 2 - 5n} {tclk})
Rclk clk_source clk 100
Vclr clr_source 0 PWL(0 {vdd} {clear_time} {vdd} {clear_time + 10n} 0)
Rclr clr_source clr 100

* inputs
* Eight integrations after the clear. y1, y2x and dacx change 1 us into each
* phase b and hold through the next phase a, as integ1, the odd path's
* integrator and its dac2 tap do. The odd path's y1 cancels twice the
* expected y2, so that its own output stays in range.
Vy1p y1p_source 0 PWL(0 0.9000 1032.250u 0.9000 1032.350u 1.0070 1094.750u 1.0070 1094.850u 1.1785 1157.250u 1.1785 1157.350u 0.8215 1219.750u 0.8215 1219.850u 0.9855 1282.250u 0.9855 1282.350u 0.6430 1344.750u 0.6430 1344.850u 0.7645 1407.250u 0.7645 1407.350u 0.8930 1469.750u 0.8930 1469.850u 0.8215)
Ry1p y1p_source y1p 1k
Vy1n y1n_source 0 PWL(0 0.9000 1032.250u 0.9000 1032.350u 0.7930 1094.750u 0.7930 1094.850u 0.6215 1157.250u 0.6215 1157.350u 0.9785 1219.750u 0.9785 1219.850u 0.8145 1282.250u 0.8145 1282.350u 1.1570 1344.750u 1.1570 1344.850u 1.0355 1407.250u 1.0355 1407.350u 0.9070 1469.750u 0.9070 1469.850u 0.9785)
Ry1n y1n_source y1n 1k
Vy2xp y2xp_source 0 PWL(0 0.9000 1032.250u 0.9000 1032.350u 0.9500 1094.750u 0.9500 1094.850u 0.8000 1157.250u 0.8000 1157.350u 0.9750 1219.750u 0.9750 1219.850u 0.8500 1282.250u 0.8500 1282.350u 1.0250 1344.750u 1.0250 1344.850u 0.9250 1407.250u 0.9250 1407.350u 0.7750 1469.750u 0.7750 1469.850u 1.0000)
Ry2xp y2xp_source y2xp 2k
Vy2xn y2xn_source 0 PWL(0 0.9000 1032.250u 0.9000 1032.350u 0.8500 1094.750u 0.8500 1094.850u 1.0000 1157.250u 1.0000 1157.350u 0.8250 1219.750u 0.8250 1219.850u 0.9500 1282.250u 0.9500 1282.350u 0.7750 1344.750u 0.7750 1344.850u 0.8750 1407.250u 0.8750 1407.350u 1.0250 1469.750u 1.0250 1469.850u 0.8000)
Ry2xn y2xn_source y2xn 2k
Vdacxp dacxp_source 0 PWL(0 0.9000 1032.250u 0.9000 1032.350u 0.9570 1094.750u 0.9570 1094.850u 0.7285 1157.250u 0.7285 1157.350u 1.0715 1219.750u 1.0715 1219.850u 1.1855 1282.250u 1.1855 1282.350u 0.8430 1344.750u 0.8430 1344.850u 0.6145 1407.250u 0.6145 1407.350u 0.8430 1469.750u 0.8430 1469.850u 1.0715)
Rdacxp dacxp_source dacxp 5k
Vdacxn dacxn_source 0 PWL(0 0.9000 1032.250u 0.9000 1032.350u 0.8430 1094.750u 0.8430 1094.850u 1.0715 1157.250u 1.0715 1157.350u 0.7285 1219.750u 0.7285 1219.850u 0.6145 1282.250u 0.6145 1282.350u 0.9570 1344.750u 0.9570 1344.850u 1.1855 1407.250u 1.1855 1407.350u 0.9570 1469.750u 0.9570 1469.850u 0.7285)
Rdacxn dacxn_source dacxn 5k
Vy1op y1op_source 0 PWL(0 0.9000 1063.500u 0.9000 1063.600u 0.6000 1126.000u 0.6000 1126.100u 0.7000 1188.500u 0.7000 1188.600u 1.3000 1251.000u 1.3000 1251.100u 1.1000 1313.500u 1.1000 1313.600u 0.6000 1376.000u 0.6000 1376.100u 0.8000 1438.500u 0.8000 1438.600u 1.4000 1501.000u 1.4000 1501.100u 0.5000)
Ry1op y1op_source y1op 1k
Vy1on y1on_source 0 PWL(0 0.9000 1063.500u 0.9000 1063.600u 1.2000 1126.000u 1.2000 1126.100u 1.1000 1188.500u 1.1000 1188.600u 0.5000 1251.000u 0.5000 1251.100u 0.7000 1313.500u 0.7000 1313.600u 1.2000 1376.000u 1.2000 1376.100u 1.0000 1438.500u 1.0000 1438.600u 0.4000 1501.000u 0.4000 1501.100u 1.3000)
Ry1on y1on_source y1on 1k

.tran 1u {25 * tclk + 1u} 0 1u uic

.control
set num_threads=1
* trtol stays at the 1 that the chop registers give: at 7 the solver took
* the whole stagger at the end of the reset slot in one step of 25 to 55 ns
save vdd clk rstt_e rst_e rstb_e evl_e evlb_e y2p y2n y1p y1n y2xp y2xn dacxp dacxn
run
let supply = v(vdd)[length(v(vdd)) - 1]
let vh = supply / 2
let vlow = supply / 10
let vhigh = supply - vlow
let tclk = 62.5e-6
let y2d = v(y2p) - v(y2n)

* clock events and reads of each period, from its rising clk edge
let y2 = vector(9)
let u = vector(9)
let before = vector(9)
let after = vector(9)
let gap = vector(9)
let edges = vector(5)
let previous = vector(5)

* top plates open below 90 % of the supply, bottom plates off below 10 % and
* above 90 % on their complement, evaluation on above 10 % and below 90 %
let levels = vector(5)
let direction = vector(5)
let levels[0] = vhigh
let direction[0] = 1
let levels[1] = vlow
let direction[1] = 1
let levels[2] = vhigh
let direction[2] = -1
let levels[3] = vlow
let direction[3] = -1
let levels[4] = vhigh
let direction[4] = 1
let k = 0
repeat 9
  let t_from = (16 + k - 0.25) * tclk
  let t_rise = -1
  let t_fall = -1
  let t_next = -1
  meas tran t_rise when v(clk)=$&vh rise=1 from=$&t_from
  meas tran t_fall when v(clk)=$&vh fall=1 from=$&t_rise
  meas tran t_next when v(clk)=$&vh rise=1 from=$&t_fall

  * end of the reset slot after the falling edge: top plates, bottom plates,
  * evaluation
  let evl_up = -1
  meas tran evl_up when v(evl_e)=$&vhigh rise=1 from=$&t_fall
  let found = (t_rise gt t_from) * (t_fall gt t_rise) * (t_next gt t_fall)
  let found = found * (evl_up gt t_fall) * (evl_up lt t_next)
  if found eq 0
    echo "error: clock events of period $&k not found"
    quit 1
  end

  * Edge times are interpolated here between the two points around each edge,
  * because meas snaps a crossing to the point before it where the points lie
  * closer than about a millionth of the time, which at 1 ms is 1 ns.
  let window = (time ge t_fall) * (time lt t_next)
  let first = floor(mean(time lt t_fall) * length(time) + 0.5)
  let j = 0
  foreach line rstt_e rst_e rstb_e evl_e evlb_e
    let w = direction[j] * v($line)
    let level = direction[j] * levels[j]
    let i = first + floor(mean(window * (w ge level)) * length(time) + 0.5)
    if (w[i - 1] ge level) * (w[i] lt level) eq 0
      echo "error: $line edge of period $&k not found"
      quit 1
    end
    let edges[j] = time[i - 1] + (level - w[i - 1]) * (time[i] - time[i - 1]) / (w[i] - w[i - 1])
    let previous[j] = i - 1
    let j = j + 1
  end
  let gap[k] = min(edges[3], edges[4]) - max(edges[1], edges[2])

  * The solver can take the whole stagger in one step, so y2 before D_r is the
  * last point with the top plates still closed, not a point inside that step.
  let y2_before = y2d[previous[0]]

  * held y2 at the end of phase b, and halfway through the evaluation slot
  let t_end = t_next - 0.5e-6
  let t_after = (evl_up + t_next) / 2
  meas tran y2_end find y2d at=$&t_end
  meas tran y2_after find y2d at=$&t_after
  let y2[k] = y2_end
  let before[k] = abs(y2_before - y2_end)
  let after[k] = abs(y2_after - y2_end)

  * inputs at the end of their sampling phase
  let t_sample = t_rise - 0.5e-6
  let t_dac = t_fall - 0.5e-6
  meas tran y1p_s find v(y1p) at=$&t_sample
  meas tran y1n_s find v(y1n) at=$&t_sample
  meas tran y2xp_s find v(y2xp) at=$&t_sample
  meas tran y2xn_s find v(y2xn) at=$&t_sample
  meas tran dacxp_s find v(dacxp) at=$&t_dac
  meas tran dacxn_s find v(dacxn) at=$&t_dac
  let u[k] = y1p_s - y1n_s - dacxp_s + dacxn_s + 2 * (y2xp_s - y2xn_s)
  let k = k + 1
end

* least squares of y2[n] = a u[n] - b y2[n-1] + c over the eight integrations
let x1 = u[1,8]
let x2 = -y2[0,7]
let yy = y2[1,8]
let n = length(yy)
let s11 = n * mean(x1 * x1)
let s12 = n * mean(x1 * x2)
let s13 = n * mean(x1)
let s22 = n * mean(x2 * x2)
let s23 = n * mean(x2)
let s33 = n
let r1 = n * mean(x1 * yy)
let r2 = n * mean(x2 * yy)
let r3 = n * mean(yy)
let m11 = s22 * s33 - s23 * s23
let m12 = s12 * s33 - s23 * s13
let m13 = s12 * s23 - s22 * s13
let det = s11 * m11 - s12 * m12 + s13 * m13
let a = (r1 * m11 - s12 * (r2 * s33 - s23 * r3) + s13 * (r2 * s23 - s22 * r3)) / det
let b = (s11 * (r2 * s33 - r3 * s23) - r1 * m12 + s13 * (s12 * r3 - r2 * s13)) / det
let c = (s11 * (s22 * r3 - s23 * r2) - s12 * (s12 * r3 - s13 * r2) + r1 * m13) / det
let residual = yy - a * x1 - b * x2 - c
let residual_mv = 1000 * sqrt(mean(residual * residual))
let gain_error_pct = 100 * abs(1 - a)
let leak_pct = 100 * abs(1 - b)
let offset_mv = 1000 * c
let hold_before_mv = 1000 * vecmax(before[1,8])
let hold_after_mv = 1000 * vecmax(after[1,8])
let hold_error_mv = max(hold_before_mv, hold_after_mv)
let rst_evl_gap_ns = 1e9 * vecmin(gap)
print a b
print offset_mv residual_mv
print hold_before_mv hold_after_mv rst_evl_gap_ns
print gain_error_pct leak_pct hold_error_mv
.endc

.end
