.subckt logic lclk half rst_n qe1 qe2 qe3 qe4 qe5 qe6 qe7 qo1 qo2
+ qo3 qo4 qo5 qo6 qo7 s1e0 s1e1 s1e2 s1e3 s1e4 s1e5 s1e6
+ s1e7 s1o0 s1o1 s1o2 s1o3 s1o4 s1o5 s1o6 s1o7 s2e0 s2e1 s2e2
+ s2e3 s2e4 s2e5 s2e6 s2e7 s2o0 s2o1 s2o2 s2o3 s2o4 s2o5 s2o6
+ s2o7 clr chop_e chop_o code0 code1 code2 path valid vdd vss

* input pins
ain [lclk half rst_n qe1 qe2 qe3 qe4 qe5 qe6 qe7 qo1 qo2 qo3 qo4 qo5 qo6 qo7
+ ] [ d_lclk d_half d_rst_n d_qe1 d_qe2 d_qe3 d_qe4 d_qe5 d_qe6 d_qe7 d_qo1 d_qo2 d_qo3 d_qo4 d_qo5 d_qo6 d_qo7 ] logic_in
.model logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=100p fall_delay=100p)

* core
* the verilated model sees no reset edge at time zero, so rst_n must stay low
* across at least one rising lclk edge
acore [ d_lclk d_half d_rst_n d_qe1 d_qe2 d_qe3 d_qe4 d_qe5 d_qe6 d_qe7 d_qo1 d_qo2 d_qo3 d_qo4 d_qo5 d_qo6 d_qo7 ]
+ [ d_clrb d_chopeb d_chopob d_code0 d_code1 d_code2 d_path d_valid d_s1e0b d_s1e1b d_s1e2b d_s1e3b d_s1e4b d_s1e5b
+ d_s1e6b d_s1e7b d_s1o0b d_s1o1b d_s1o2b d_s1o3b d_s1o4b d_s1o5b d_s1o6b d_s1o7b d_s2e0b d_s2e1b
+ d_s2e2b d_s2e3b d_s2e4b d_s2e5b d_s2e6b d_s2e7b d_s2o0b d_s2o1b d_s2o2b d_s2o3b d_s2o4b d_s2o5b
+ d_s2o6b d_s2o7b
+ ] null logic_core
.model logic_core d_cosim simulation="$ROOT/build/logic/cunning_pair_logic.so" delay=400p

* bridges
aout [ d_clrb d_chopeb d_chopob d_code0 d_code1 d_code2 d_path d_valid ]
+ [ clrb chopeb chopob code0 code1 code2 path valid ] logic_out
asel [ d_s1e0b d_s1e1b d_s1e2b d_s1e3b d_s1e4b d_s1e5b d_s1e6b d_s1e7b d_s1o0b d_s1o1b d_s1o2b d_s1o3b d_s1o4b d_s1o5b d_s1o6b d_s1o7b
+ d_s2e0b d_s2e1b d_s2e2b d_s2e3b d_s2e4b d_s2e5b d_s2e6b d_s2e7b d_s2o0b d_s2o1b d_s2o2b d_s2o3b d_s2o4b d_s2o5b d_s2o6b d_s2o7b ]
+ [ s1e0b s1e1b s1e2b s1e3b s1e4b s1e5b s1e6b s1e7b s1o0b s1o1b s1o2b s1o3b s1o4b s1o5b s1o6b s1o7b
+ s2e0b s2e1b s2e2b s2e3b s2e4b s2e5b s2e6b s2e7b s2o0b s2o1b s2o2b s2o3b s2o4b s2o5b s2o6b s2o7b ] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=2f
+ t_rise=300p t_fall=300p)

* switch drivers
* the core sends the switch selects inverted, so one kit inverter restores each
xs1e0 s1e0b vss vss vdd vdd s1e0 sky130_fd_sc_hd__inv_1
xs1e1 s1e1b vss vss vdd vdd s1e1 sky130_fd_sc_hd__inv_1
xs1e2 s1e2b vss vss vdd vdd s1e2 sky130_fd_sc_hd__inv_1
xs1e3 s1e3b vss vss vdd vdd s1e3 sky130_fd_sc_hd__inv_1
xs1e4 s1e4b vss vss vdd vdd s1e4 sky130_fd_sc_hd__inv_1
xs1e5 s1e5b vss vss vdd vdd s1e5 sky130_fd_sc_hd__inv_1
xs1e6 s1e6b vss vss vdd vdd s1e6 sky130_fd_sc_hd__inv_1
xs1e7 s1e7b vss vss vdd vdd s1e7 sky130_fd_sc_hd__inv_1
xs1o0 s1o0b vss vss vdd vdd s1o0 sky130_fd_sc_hd__inv_1
xs1o1 s1o1b vss vss vdd vdd s1o1 sky130_fd_sc_hd__inv_1
xs1o2 s1o2b vss vss vdd vdd s1o2 sky130_fd_sc_hd__inv_1
xs1o3 s1o3b vss vss vdd vdd s1o3 sky130_fd_sc_hd__inv_1
xs1o4 s1o4b vss vss vdd vdd s1o4 sky130_fd_sc_hd__inv_1
xs1o5 s1o5b vss vss vdd vdd s1o5 sky130_fd_sc_hd__inv_1
xs1o6 s1o6b vss vss vdd vdd s1o6 sky130_fd_sc_hd__inv_1
xs1o7 s1o7b vss vss vdd vdd s1o7 sky130_fd_sc_hd__inv_1
xs2e0 s2e0b vss vss vdd vdd s2e0 sky130_fd_sc_hd__inv_1
xs2e1 s2e1b vss vss vdd vdd s2e1 sky130_fd_sc_hd__inv_1
xs2e2 s2e2b vss vss vdd vdd s2e2 sky130_fd_sc_hd__inv_1
xs2e3 s2e3b vss vss vdd vdd s2e3 sky130_fd_sc_hd__inv_1
xs2e4 s2e4b vss vss vdd vdd s2e4 sky130_fd_sc_hd__inv_1
xs2e5 s2e5b vss vss vdd vdd s2e5 sky130_fd_sc_hd__inv_1
xs2e6 s2e6b vss vss vdd vdd s2e6 sky130_fd_sc_hd__inv_1
xs2e7 s2e7b vss vss vdd vdd s2e7 sky130_fd_sc_hd__inv_1
xs2o0 s2o0b vss vss vdd vdd s2o0 sky130_fd_sc_hd__inv_1
xs2o1 s2o1b vss vss vdd vdd s2o1 sky130_fd_sc_hd__inv_1
xs2o2 s2o2b vss vss vdd vdd s2o2 sky130_fd_sc_hd__inv_1
xs2o3 s2o3b vss vss vdd vdd s2o3 sky130_fd_sc_hd__inv_1
xs2o4 s2o4b vss vss vdd vdd s2o4 sky130_fd_sc_hd__inv_1
xs2o5 s2o5b vss vss vdd vdd s2o5 sky130_fd_sc_hd__inv_1
xs2o6 s2o6b vss vss vdd vdd s2o6 sky130_fd_sc_hd__inv_1
xs2o7 s2o7b vss vss vdd vdd s2o7 sky130_fd_sc_hd__inv_1
xclr clrb vss vss vdd vdd clr sky130_fd_sc_hd__inv_1
xchope chopeb vss vss vdd vdd chop_e sky130_fd_sc_hd__inv_1
xchopo chopob vss vss vdd vdd chop_o sky130_fd_sc_hd__inv_1

* route from the drivers to the analog blocks
cws1e0 s1e0 vss 5f
cws1e1 s1e1 vss 5f
cws1e2 s1e2 vss 5f
cws1e3 s1e3 vss 5f
cws1e4 s1e4 vss 5f
cws1e5 s1e5 vss 5f
cws1e6 s1e6 vss 5f
cws1e7 s1e7 vss 5f
cws1o0 s1o0 vss 5f
cws1o1 s1o1 vss 5f
cws1o2 s1o2 vss 5f
cws1o3 s1o3 vss 5f
cws1o4 s1o4 vss 5f
cws1o5 s1o5 vss 5f
cws1o6 s1o6 vss 5f
cws1o7 s1o7 vss 5f
cws2e0 s2e0 vss 5f
cws2e1 s2e1 vss 5f
cws2e2 s2e2 vss 5f
cws2e3 s2e3 vss 5f
cws2e4 s2e4 vss 5f
cws2e5 s2e5 vss 5f
cws2e6 s2e6 vss 5f
cws2e7 s2e7 vss 5f
cws2o0 s2o0 vss 5f
cws2o1 s2o1 vss 5f
cws2o2 s2o2 vss 5f
cws2o3 s2o3 vss 5f
cws2o4 s2o4 vss 5f
cws2o5 s2o5 vss 5f
cws2o6 s2o6 vss 5f
cws2o7 s2o7 vss 5f
cwclr clr vss 5f

.ends logic
