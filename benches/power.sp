cunning-pair power at a mid-scale input, each block on its own supply

.include ../spice/cunning_pair.sp
.include ../build/bias.spice
.include ../build/ladder.spice
.include ../build/clkgen.spice
.include ../build/integ1.spice
.include ../build/dacunit.spice
.include ../build/integ2.spice
.include ../build/ota1.spice
.include ../build/ota2.spice
.include ../build/quantizer.spice
.include ../build/comparator.spice

Vbias vdd_bias 0 PWL(0 0 10u {vdd})
Vladder vdd_ladder 0 PWL(0 0 10u {vdd})
Vclkgen vdd_clkgen 0 PWL(0 0 10u {vdd})
Vlogic vdd_logic 0 PWL(0 0 10u {vdd})
Vinteg1 vdd_integ1 0 PWL(0 0 10u {vdd})
Vinteg2 vdd_integ2 0 PWL(0 0 10u {vdd})
Vquantizer vdd_quantizer 0 PWL(0 0 10u {vdd})

Vrefp vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 100
Crefp vrefp 0 100p
Vrefn vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 100
Crefn vrefn 0 100p

Vinp vinp_source 0 0.9
Rinp vinp_source vinp 1k
Vinn vinn_source 0 0.9
Rinn vinn_source vinn 1k

Vclk clk_source 0 PULSE(0 {vdd} 15u 5n 5n 31.245u 62.5u)
Rclk clk_source clk 100
Vrst rst_source 0 PWL(0 0 40u 0 40.1u {vdd})
Rrst rst_source rst_n 100

xdut vinp vinn vrefp vrefn clk rst_n code0 code1 code2 path valid
+ vdd_bias vdd_ladder vdd_clkgen vdd_logic vdd_integ1 vdd_integ2 vdd_quantizer 0 cunning_pair_core
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Cpath path 0 10f
Cvalid valid 0 10f

* four path periods once valid has risen
* Whole-circuit runs: KLU, device bypass and trapezoidal integration, and a
* looser reltol than the block benches, which hold settling at 1e-3. The loop
* corrects small analog errors, so its codes are insensitive to it.
.options klu bypass=1 method=trap reltol=3e-3
.tran 1u 1.2m 0 2u uic
.meas tran i_bias_a avg i(Vbias) from=0.95m to=1.2m
.meas tran i_bias_ua param='-1e6 * i_bias_a'
.meas tran i_ladder_a avg i(Vladder) from=0.95m to=1.2m
.meas tran i_ladder_ua param='-1e6 * i_ladder_a'
.meas tran i_clkgen_a avg i(Vclkgen) from=0.95m to=1.2m
.meas tran i_clkgen_ua param='-1e6 * i_clkgen_a'
.meas tran i_logic_a avg i(Vlogic) from=0.95m to=1.2m
.meas tran i_logic_ua param='-1e6 * i_logic_a'
.meas tran i_integ1_a avg i(Vinteg1) from=0.95m to=1.2m
.meas tran i_integ1_ua param='-1e6 * i_integ1_a'
.meas tran i_integ2_a avg i(Vinteg2) from=0.95m to=1.2m
.meas tran i_integ2_ua param='-1e6 * i_integ2_a'
.meas tran i_quantizer_a avg i(Vquantizer) from=0.95m to=1.2m
.meas tran i_quantizer_ua param='-1e6 * i_quantizer_a'
.meas tran i_vrefp_a avg i(Vrefp) from=0.95m to=1.2m
.meas tran i_vrefp_ua param='-1e6 * i_vrefp_a'
.meas tran i_vrefn_a avg i(Vrefn) from=0.95m to=1.2m
.meas tran i_vrefn_ua param='-1e6 * i_vrefn_a'
.meas tran supply_uw param='vdd * (i_bias_ua + i_ladder_ua + i_clkgen_ua + i_logic_ua + i_integ1_ua + i_integ2_ua + i_quantizer_ua)'
.meas tran reference_uw param='abs(vrefp * i_vrefp_ua) + abs(vrefn * i_vrefn_ua)'
.meas tran total_uw param='supply_uw + reference_uw'
.end
