v {xschem version=3.4.5 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist clkgen"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 660 -60 660 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 4 -80 0 -60 0 {}
T {clk} -55 -4 0 0 0.12 0.12 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ibias dir=inout}
L 4 -80 20 -60 20 {}
T {ibias} -55 16 0 0 0.12 0.12 {}
B 5 77.5 -2.5 82.5 2.5 {name=half dir=out}
L 4 80 0 60 0 {}
T {half} 55 -4 0 1 0.12 0.12 {}
B 5 77.5 17.5 82.5 22.5 {name=lclk dir=out}
L 4 80 20 60 20 {}
T {lclk} 55 16 0 1 0.12 0.12 {}
B 5 77.5 37.5 82.5 42.5 {name=strobe_e dir=out}
L 4 80 40 60 40 {}
T {strobe_e} 55 36 0 1 0.12 0.12 {}
B 5 77.5 57.5 82.5 62.5 {name=strobe_o dir=out}
L 4 80 60 60 60 {}
T {strobe_o} 55 56 0 1 0.12 0.12 {}
B 5 77.5 77.5 82.5 82.5 {name=pa_e dir=out}
L 4 80 80 60 80 {}
T {pa_e} 55 76 0 1 0.12 0.12 {}
B 5 77.5 97.5 82.5 102.5 {name=pab_e dir=out}
L 4 80 100 60 100 {}
T {pab_e} 55 96 0 1 0.12 0.12 {}
B 5 77.5 117.5 82.5 122.5 {name=pat_e dir=out}
L 4 80 120 60 120 {}
T {pat_e} 55 116 0 1 0.12 0.12 {}
B 5 77.5 137.5 82.5 142.5 {name=pb_e dir=out}
L 4 80 140 60 140 {}
T {pb_e} 55 136 0 1 0.12 0.12 {}
B 5 77.5 157.5 82.5 162.5 {name=pbb_e dir=out}
L 4 80 160 60 160 {}
T {pbb_e} 55 156 0 1 0.12 0.12 {}
B 5 77.5 177.5 82.5 182.5 {name=pbt_e dir=out}
L 4 80 180 60 180 {}
T {pbt_e} 55 176 0 1 0.12 0.12 {}
L 4 80 200 60 200 {}
T {chop_e} 55 196 0 1 0.12 0.12 {}
L 4 80 220 60 220 {}
T {chopb_e} 55 216 0 1 0.12 0.12 {}
B 5 77.5 237.5 82.5 242.5 {name=rst_e dir=out}
L 4 80 240 60 240 {}
T {rst_e} 55 236 0 1 0.12 0.12 {}
B 5 77.5 257.5 82.5 262.5 {name=rstb_e dir=out}
L 4 80 260 60 260 {}
T {rstb_e} 55 256 0 1 0.12 0.12 {}
B 5 77.5 277.5 82.5 282.5 {name=rstt_e dir=out}
L 4 80 280 60 280 {}
T {rstt_e} 55 276 0 1 0.12 0.12 {}
B 5 77.5 297.5 82.5 302.5 {name=evl_e dir=out}
L 4 80 300 60 300 {}
T {evl_e} 55 296 0 1 0.12 0.12 {}
B 5 77.5 317.5 82.5 322.5 {name=evlb_e dir=out}
L 4 80 320 60 320 {}
T {evlb_e} 55 316 0 1 0.12 0.12 {}
B 5 77.5 337.5 82.5 342.5 {name=pa_o dir=out}
L 4 80 340 60 340 {}
T {pa_o} 55 336 0 1 0.12 0.12 {}
B 5 77.5 357.5 82.5 362.5 {name=pab_o dir=out}
L 4 80 360 60 360 {}
T {pab_o} 55 356 0 1 0.12 0.12 {}
B 5 77.5 377.5 82.5 382.5 {name=pat_o dir=out}
L 4 80 380 60 380 {}
T {pat_o} 55 376 0 1 0.12 0.12 {}
B 5 77.5 397.5 82.5 402.5 {name=pb_o dir=out}
L 4 80 400 60 400 {}
T {pb_o} 55 396 0 1 0.12 0.12 {}
B 5 77.5 417.5 82.5 422.5 {name=pbb_o dir=out}
L 4 80 420 60 420 {}
T {pbb_o} 55 416 0 1 0.12 0.12 {}
B 5 77.5 437.5 82.5 442.5 {name=pbt_o dir=out}
L 4 80 440 60 440 {}
T {pbt_o} 55 436 0 1 0.12 0.12 {}
L 4 80 460 60 460 {}
T {chop_o} 55 456 0 1 0.12 0.12 {}
L 4 80 480 60 480 {}
T {chopb_o} 55 476 0 1 0.12 0.12 {}
B 5 77.5 497.5 82.5 502.5 {name=rst_o dir=out}
L 4 80 500 60 500 {}
T {rst_o} 55 496 0 1 0.12 0.12 {}
B 5 77.5 517.5 82.5 522.5 {name=rstb_o dir=out}
L 4 80 520 60 520 {}
T {rstb_o} 55 516 0 1 0.12 0.12 {}
B 5 77.5 537.5 82.5 542.5 {name=rstt_o dir=out}
L 4 80 540 60 540 {}
T {rstt_o} 55 536 0 1 0.12 0.12 {}
B 5 77.5 557.5 82.5 562.5 {name=evl_o dir=out}
L 4 80 560 60 560 {}
T {evl_o} 55 556 0 1 0.12 0.12 {}
B 5 77.5 577.5 82.5 582.5 {name=evlb_o dir=out}
L 4 80 580 60 580 {}
T {evlb_o} 55 576 0 1 0.12 0.12 {}
B 5 77.5 597.5 82.5 602.5 {name=pre_e dir=out}
L 4 80 600 60 600 {}
T {pre_e} 55 596 0 1 0.12 0.12 {}
B 5 77.5 617.5 82.5 622.5 {name=pre_o dir=out}
L 4 80 620 60 620 {}
T {pre_o} 55 616 0 1 0.12 0.12 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vdd dir=inout}
L 4 -80 40 -60 40 {}
T {vdd} -55 36 0 0 0.12 0.12 {}
B 5 -82.5 57.5 -77.5 62.5 {name=vss dir=inout}
L 4 -80 60 -60 60 {}
T {vss} -55 56 0 0 0.12 0.12 {}
T {clkgen} -20 665 0 0 0.2 0.2 {}
