cunning-pair at -3 dBFS, 200 Hz: 512 codes from valid for the SNDR post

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

.param amplitude = {0.8 * pwr(10, -3 / 20) / 2}

* supply ramp from zero, so that no latch starts from a forced operating point
Vdd vdd 0 PWL(0 0 10u {vdd})

* references with a board source impedance and bypass
Vrefp vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 100
Crefp vrefp 0 100p
Vrefn vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 100
Crefn vrefn 0 100p

* differential input from a 1 kohm source on each side
Vinp vinp_source 0 SIN(0.9 {amplitude} 200 0 0 0)
Rinp vinp_source vinp 1k
Vinn vinn_source 0 SIN(0.9 {amplitude} 200 0 0 180)
Rinn vinn_source vinn 1k

* 16 kHz clock, 5 ns edges; edges fall 15 us after each 31.25 us sample point
Vclk clk_source 0 PULSE(0 {vdd} 15u 5n 5n 31.245u 62.5u)
Rclk clk_source clk 100
Vrst rst_source 0 PWL(0 0 40u 0 40.1u {vdd})
Rrst rst_source rst_n 100

xdut vinp vinn vrefp vrefn clk rst_n code0 code1 code2 path valid vdd 0 cunning_pair
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Cpath path 0 10f
Cvalid valid 0 10f

* Whole-circuit runs: KLU, device bypass and trapezoidal integration, and a
* looser reltol than the block benches, which hold settling at 1e-3. The loop
* corrects small analog errors, so its codes are insensitive to it.
.options klu bypass=1 method=trap reltol=3e-3
.tran 31.25u 17.5m 0 2u uic

.control
save v(code0) v(code1) v(code2) v(path) v(valid)
run
let timepoints_per_period = length(time) * 62.5e-6 / 17.5e-3
print timepoints_per_period
rusage all
linearize v(code0) v(code1) v(code2) v(path) v(valid)
wrdata codes.txt v(code0) v(code1) v(code2) v(path) v(valid)
.endc
.end
