* clock generator: delays, chop gap and supply current

.include ../build/clkgen.spice
.include ../spice/logic.sp

.param tclk=62.5u
* supply ramp from zero, as in the whole circuit; the logic that toggles the
* chops on lclk has its own supply, so that idd is the clock generator's
Vdd vdd 0 pwl(0 0 5u {vdd})
Vddl vddl 0 pwl(0 0 5u {vdd})
Vrst rst_source 0 pwl(0 0 8u 0 8.1u {vdd})
Rrst rst_source rst_n 100

* bench clock with 10 ns edges through its source resistance
Vclk clks 0 pulse(0 {vdd} 10u 10n 10n {tclk/2-10n} {tclk})
Rclk clks clk 1k

* bias as a kit nmos mirror output, as in the bias block
Iref 0 nref 100n
XMref nref nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMout ibias nref 0 0 sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bias route
cwbias ibias 0 10f

xdut clk ibias half lclk strobe_e strobe_o
+ pa_e pab_e pat_e pb_e pbb_e pbt_e rst_e rstb_e rstt_e evl_e evlb_e
+ pa_o pab_o pat_o pb_o pbb_o pbt_o rst_o rstb_o rstt_o evl_o evlb_o pre_e pre_o
+ vdd 0 clkgen

* logic with the quantizer inputs held low
xlogic lclk half rst_n 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ s1e0 s1e1 s1e2 s1e3 s1e4 s1e5 s1e6 s1e7 s1o0 s1o1 s1o2 s1o3 s1o4 s1o5 s1o6 s1o7
+ s2e0 s2e1 s2e2 s2e3 s2e4 s2e5 s2e6 s2e7 s2o0 s2o1 s2o2 s2o3 s2o4 s2o5 s2o6 s2o7
+ clr chop_e chop_o code0 code1 code2 path valid vddl 0 logic

* switch gates, estimated
cpa_e pa_e 0 50f
cpab_e pab_e 0 50f
cpat_e pat_e 0 50f
cpb_e pb_e 0 50f
cpbb_e pbb_e 0 50f
cpbt_e pbt_e 0 50f
cchop_e chop_e 0 20f
crst_e rst_e 0 50f
crstb_e rstb_e 0 50f
crstt_e rstt_e 0 50f
cevl_e evl_e 0 50f
cevlb_e evlb_e 0 50f
cpa_o pa_o 0 50f
cpab_o pab_o 0 50f
cpat_o pat_o 0 50f
cpb_o pb_o 0 50f
cpbb_o pbb_o 0 50f
cpbt_o pbt_o 0 50f
cchop_o chop_o 0 20f
crst_o rst_o 0 50f
crstb_o rstb_o 0 50f
crstt_o rstt_o 0 50f
cevl_o evl_o 0 50f
cevlb_o evlb_o 0 50f
* seven comparator strobes each, logic clock tree, one logic input
cstrobe_e strobe_e 0 50f
cstrobe_o strobe_o 0 50f
* seven preamplifier tail switches each
cpre_e pre_e 0 20f
cpre_o pre_o 0 20f
clclk lclk 0 60f
chalf half 0 5f

.tran 1n 110u 0 2n

.control
save v(vdd) v(clk) v(lclk) v(half) v(strobe_e) v(strobe_o) v(pre_e) v(pre_o) v(pa_e) v(pat_e) v(pb_e) v(pbt_e)
+ v(pa_o) v(pat_o) v(pb_o) v(pbt_o) v(chop_e) v(chop_o)
+ v(rst_e) v(rstt_e) v(evl_e) v(rst_o) v(rstt_o) v(evl_o) i(Vdd)
run
let vh = v(vdd)[length(v(vdd))-1]/2

* rising edge: even decides, odd enters phase b
meas tran tr when v(clk)=$&vh rise=2
meas tran tr_pbte when v(pbt_e)=$&vh fall=1 from=$&tr
meas tran tr_pato when v(pat_o)=$&vh fall=1 from=$&tr
meas tran tr_pbe when v(pb_e)=$&vh fall=1 from=$&tr
meas tran tr_chop when v(chop_e)=$&vh cross=1 from=$&tr
meas tran tr_lclk when v(lclk)=$&vh rise=1 from=$&tr
meas tran tr_pae when v(pa_e)=$&vh rise=1 from=$&tr
meas tran tr_pate when v(pat_e)=$&vh rise=1 from=$&tr
meas tran tr_pbo when v(pb_o)=$&vh rise=1 from=$&tr
meas tran tr_evle when v(evl_e)=$&vh fall=1 from=$&tr
meas tran tr_rste when v(rst_e)=$&vh rise=1 from=$&tr
meas tran tr_rstto when v(rstt_o)=$&vh fall=1 from=$&tr
meas tran tr_rsto when v(rst_o)=$&vh fall=1 from=$&tr
meas tran tr_evlo when v(evl_o)=$&vh rise=1 from=$&tr
meas tran tr_strobe when v(strobe_e)=$&vh rise=1 from=$&tr
meas tran tr_strobe_end when v(strobe_e)=$&vh fall=1 from=$&tr

* falling edge: odd decides, even enters phase b
meas tran tf when v(clk)=$&vh fall=2
meas tran tf_pate when v(pat_e)=$&vh fall=1 from=$&tf
meas tran tf_pbto when v(pbt_o)=$&vh fall=1 from=$&tf
meas tran tf_chop when v(chop_o)=$&vh cross=1 from=$&tf
meas tran tf_lclk when v(lclk)=$&vh rise=1 from=$&tf
meas tran tf_pao when v(pa_o)=$&vh rise=1 from=$&tf
meas tran tf_pbe when v(pb_e)=$&vh rise=1 from=$&tf
meas tran tf_rstte when v(rstt_e)=$&vh fall=1 from=$&tf
meas tran tf_rste when v(rst_e)=$&vh fall=1 from=$&tf
meas tran tf_evle when v(evl_e)=$&vh rise=1 from=$&tf
meas tran tf_strobe when v(strobe_o)=$&vh rise=1 from=$&tf
meas tran tf_strobe_end when v(strobe_o)=$&vh fall=1 from=$&tf

* preamplifier enables around the strobes
meas tran tr_pree_off when v(pre_e)=$&vh fall=1 from=$&tr
meas tran tf_preo_off when v(pre_o)=$&vh fall=1 from=$&tf
meas tran tf_pree_on when v(pre_e)=$&vh rise=1 from=$&tf
meas tran tr_preo_on when v(pre_o)=$&vh rise=1 from=$&tr

* non-overlap at 10 % of the supply, after each edge
let vl = v(vdd)[length(v(vdd))-1]/10
meas tran r_pbe_off when v(pb_e)=$&vl fall=1 from=$&tr
meas tran r_pae_on when v(pa_e)=$&vl rise=1 from=$&tr
meas tran r_pao_off when v(pa_o)=$&vl fall=1 from=$&tr
meas tran r_pbo_on when v(pb_o)=$&vl rise=1 from=$&tr
meas tran r_evle_off when v(evl_e)=$&vl fall=1 from=$&tr
meas tran r_rste_on when v(rst_e)=$&vl rise=1 from=$&tr
meas tran r_rsto_off when v(rst_o)=$&vl fall=1 from=$&tr
meas tran r_evlo_on when v(evl_o)=$&vl rise=1 from=$&tr
meas tran f_pae_off when v(pa_e)=$&vl fall=1 from=$&tf
meas tran f_pbe_on when v(pb_e)=$&vl rise=1 from=$&tf
meas tran f_pbo_off when v(pb_o)=$&vl fall=1 from=$&tf
meas tran f_pao_on when v(pa_o)=$&vl rise=1 from=$&tf
meas tran f_evlo_off when v(evl_o)=$&vl fall=1 from=$&tf
meas tran f_rsto_on when v(rst_o)=$&vl rise=1 from=$&tf
meas tran f_rste_off when v(rst_e)=$&vl fall=1 from=$&tf
meas tran f_evle_on when v(evl_e)=$&vl rise=1 from=$&tf
meas tran r_pate_on when v(pat_e)=$&vl rise=1 from=$&tr
meas tran f_pato_on when v(pat_o)=$&vl rise=1 from=$&tf
let gap_phase = min(min(r_pae_on - r_pbe_off, r_pbo_on - r_pao_off), min(f_pbe_on - f_pae_off, f_pao_on - f_pbo_off))
let gap_slot = min(min(r_rste_on - r_evle_off, r_evlo_on - r_rsto_off), min(f_rsto_on - f_evlo_off, f_evle_on - f_rste_off))
let tbegin = tf - 62.5e-6
meas tran idd avg i(Vdd) from=$&tbegin to=$&tf

let chop_r = tr_chop - max(tr_pbte, tr_pato)
let chop_f = tf_chop - max(tf_pate, tf_pbto)
let chop_gap_ns = min(chop_r, chop_f)*1e9
let chop_lead_ns = min(r_pate_on - tr_chop, f_pato_on - tf_chop)*1e9
let d1_ns = (max(tr_pbte, tr_pato) - tr)*1e9
let d2_ns = (tr_lclk - tr)*1e9
let d3_ns = (min(tr_pae, tr_pbo) - tr)*1e9
let dr_us = (tr_rstto - tr)*1e6
let d1_fall_ns = (max(tf_pate, tf_pbto) - tf)*1e9
let d2_fall_ns = (tf_lclk - tf)*1e9
let d3_fall_ns = (min(tf_pao, tf_pbe) - tf)*1e9
let dr_fall_us = (tf_rstte - tf)*1e6
let bottom_lag_ns = (tr_pbe - tr_pbte)*1e9
let strobe_delay_ns = (tr_strobe - tr)*1e9
let strobe_width_us = (tr_strobe_end - tr_strobe)*1e6
let evl_to_rst_ns = (tr_rste - tr_evle)*1e9
let rstt_to_rst_ns = (tr_rsto - tr_rstto)*1e9
let rst_to_evl_ns = (tr_evlo - tr_rsto)*1e9
let lclk_width_us = (tr_strobe_end - tr_lclk)*1e6
let phase_gap_ns = gap_phase*1e9
let slot_gap_ns = gap_slot*1e9
let idd_ua = -idd*1e6
let strobe_lead_ns = min(min(tr_pbte, tr_pato) - tr_strobe_end, min(tf_pate, tf_pbto) - tf_strobe_end)*1e9
let pre_hold_ns = min(tr_pree_off - tr_strobe_end, tf_preo_off - tf_strobe_end)*1e9
let pre_lead_us = min(tf_rstte - tf_pree_on, tr_rstto - tr_preo_on)*1e6
print chop_gap_ns chop_lead_ns d1_ns d2_ns d3_ns dr_us d1_fall_ns d2_fall_ns d3_fall_ns dr_fall_us
print strobe_lead_ns pre_hold_ns pre_lead_us
print bottom_lag_ns strobe_delay_ns strobe_width_us evl_to_rst_ns rstt_to_rst_ns rst_to_evl_ns lclk_width_us phase_gap_ns slot_gap_ns idd_ua
.endc
.end
