* cunning-pair top: two paths, ladder, bias, clock generator and logic

.include path.sp
.include logic.sp

.subckt cunning_pair vinp vinn vrefp vrefn clk rst_n code0 code1 code2 path valid vdd vss
xcore vinp vinn vrefp vrefn clk rst_n code0 code1 code2 path valid
+ vdd vdd vdd vdd vdd vdd vdd vss cunning_pair_core
.ends cunning_pair

* each kind of block on its own supply port, so that the power bench can
* read its current
.subckt cunning_pair_core vinp vinn vrefp vrefn clk rst_n code0 code1 code2 path valid
+ vdd_bias vdd_ladder vdd_clkgen vdd_logic vdd_integ1 vdd_integ2 vdd_quantizer vss

xbias ib1e ib1o ib2e ib2o ibqe ibqo ibd vdd_bias vss bias

xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ dac2ep dac2en dac2op dac2on
+ s2e0 s2e1 s2e2 s2e3 s2e4 s2e5 s2e6 s2e7 s2o0 s2o1 s2o2 s2o3 s2o4 s2o5 s2o6 s2o7 vdd_ladder vss ladder

xclkgen clk ibd half lclk strobe_e strobe_o
+ pa_e pab_e pat_e pb_e pbb_e pbt_e rst_e rstb_e rstt_e evl_e evlb_e
+ pa_o pab_o pat_o pb_o pbb_o pbt_o rst_o rstb_o rstt_o evl_o evlb_o pre_e pre_o vdd_clkgen vss clkgen

* thresholds t_k from taps k+3 and 11-k; vcmi is tap 3, vcm tap 7, and the
* comparator inputs reset to tap 5 to suit their nmos preamplifiers
xeven vinp vinn vrefp vrefn tap7 tap3 tap5
+ tap4 tap10 tap5 tap9 tap6 tap8 tap7 tap7 tap8 tap6 tap9 tap5 tap10 tap4
+ s1e0 s1e1 s1e2 s1e3 s1e4 s1e5 s1e6 s1e7
+ pa_e pab_e pat_e pb_e pbb_e pbt_e chop_e clr rst_e rstb_e rstt_e evl_e evlb_e strobe_e pre_e
+ ib1e ib2e ibqe y2op y2on dac2op dac2on
+ y2ep y2en qe1 qe2 qe3 qe4 qe5 qe6 qe7 vdd_integ1 vdd_integ2 vdd_quantizer vss path

xodd vinp vinn vrefp vrefn tap7 tap3 tap5
+ tap4 tap10 tap5 tap9 tap6 tap8 tap7 tap7 tap8 tap6 tap9 tap5 tap10 tap4
+ s1o0 s1o1 s1o2 s1o3 s1o4 s1o5 s1o6 s1o7
+ pa_o pab_o pat_o pb_o pbb_o pbt_o chop_o clr rst_o rstb_o rstt_o evl_o evlb_o strobe_o pre_o
+ ib1o ib2o ibqo y2ep y2en dac2ep dac2en
+ y2op y2on qo1 qo2 qo3 qo4 qo5 qo6 qo7 vdd_integ1 vdd_integ2 vdd_quantizer vss path

xlogic lclk half rst_n qe1 qe2 qe3 qe4 qe5 qe6 qe7 qo1 qo2 qo3 qo4 qo5 qo6 qo7
+ s1e0 s1e1 s1e2 s1e3 s1e4 s1e5 s1e6 s1e7 s1o0 s1o1 s1o2 s1o3 s1o4 s1o5 s1o6 s1o7
+ s2e0 s2e1 s2e2 s2e3 s2e4 s2e5 s2e6 s2e7 s2o0 s2o1 s2o2 s2o3 s2o4 s2o5 s2o6 s2o7
+ clr chop_e chop_o code0 code1 code2 path valid vdd_logic vss logic

* cross-coupling routes between the paths
cw_y2ep y2ep vss 15f
cw_y2en y2en vss 15f
cw_y2op y2op vss 15f
cw_y2on y2on vss 15f
cw_dac2ep dac2ep vss 10f
cw_dac2en dac2en vss 10f
cw_dac2op dac2op vss 10f
cw_dac2on dac2on vss 10f
* phase, slot and strobe lines from the clock generator across both paths
cw_pa_e pa_e vss 20f
cw_pab_e pab_e vss 20f
cw_pat_e pat_e vss 20f
cw_pb_e pb_e vss 20f
cw_pbb_e pbb_e vss 20f
cw_pbt_e pbt_e vss 20f
cw_pa_o pa_o vss 20f
cw_pab_o pab_o vss 20f
cw_pat_o pat_o vss 20f
cw_pb_o pb_o vss 20f
cw_pbb_o pbb_o vss 20f
cw_pbt_o pbt_o vss 20f
cw_rst_e rst_e vss 10f
cw_rstb_e rstb_e vss 10f
cw_rstt_e rstt_e vss 10f
cw_evl_e evl_e vss 10f
cw_evlb_e evlb_e vss 10f
cw_rst_o rst_o vss 10f
cw_rstb_o rstb_o vss 10f
cw_rstt_o rstt_o vss 10f
cw_evl_o evl_o vss 10f
cw_evlb_o evlb_o vss 10f
cw_strobe_e strobe_e vss 10f
cw_strobe_o strobe_o vss 10f
cw_pre_e pre_e vss 10f
cw_pre_o pre_o vss 10f
cw_lclk lclk vss 5f
.ends cunning_pair_core
