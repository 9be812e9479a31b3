* whole-circuit harness of the sine, dc and power decks; the deck sets
* vinp_source and vinn_source, the stop time and what it saves

.include ../spice/cunning_pair.sp

* supply ramp from zero, so that no latch starts from a forced operating point;
* each kind of block has its own source, so that the power deck reads its current
Vbias vdd_bias 0 PWL(0 0 10u {vdd})
Vladder vdd_ladder 0 PWL(0 0 10u {vdd})
Vclkgen vdd_clkgen 0 PWL(0 0 10u {vdd})
Vlogic vdd_logic 0 PWL(0 0 10u {vdd})
Vinteg1 vdd_integ1 0 PWL(0 0 10u {vdd})
Vinteg2 vdd_integ2 0 PWL(0 0 10u {vdd})
Vquantizer vdd_quantizer 0 PWL(0 0 10u {vdd})

* references with a board source impedance and bypass
Vrefp vrefp_source 0 {vrefp}
Rrefp vrefp_source vrefp 100
Crefp vrefp 0 100p
Vrefn vrefn_source 0 {vrefn}
Rrefn vrefn_source vrefn 100
Crefn vrefn 0 100p

* input from a 1 kohm source on each side
Rinp vinp_source vinp 1k
Rinn vinn_source vinn 1k

* 16 kHz clock, 5 ns edges; edges fall 15 us after each 31.25 us sample point
Vclk clk_source 0 PULSE(0 {vdd} 15u 5n 5n 31.245u 62.5u)
Rclk clk_source clk 100
* rst_n stays low across the clock edges at 46 and 78 us, because the verilated
* logic resets only on an lclk edge while rst_n is low (it sees no falling edge
* at time zero), and at ss the clock generator gives no lclk before 47 us
Vrst rst_source 0 PWL(0 0 90u 0 90.1u {vdd})
Rrst rst_source rst_n 100

xdut vinp vinn vrefp vrefn clk rst_n code0 code1 code2 path valid
+ vdd_bias vdd_ladder vdd_clkgen vdd_logic vdd_integ1 vdd_integ2 vdd_quantizer 0 cunning_pair_core
Ccode0 code0 0 10f
Ccode1 code1 0 10f
Ccode2 code2 0 10f
Cpath path 0 10f
Cvalid valid 0 10f

* Solver settings of every whole-circuit run, chosen against a tight reference
* run (make solver). Trapezoidal integration let the solver step across a
* strobe edge and flip held comparator latches. The decks set xtrtol to 7,
* because the logic's XSPICE devices otherwise force trtol to 1.
.options klu bypass=1 method=gear reltol=3e-3
