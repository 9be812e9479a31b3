# Second integrator: hold of y2 at the end of the reset slot

At the crossed corners the integ2_hold row read 1.206 mV at ss with low R and C and 1.089 mV at ff and 1.62 V, against 1 mV (integ2 testbench, commit 0d5d664, schematic). The row guards the value of y2 that the quantizer's own A units take when they leave y2 at D_r, against the y2 that the integrator holds at the end of phase B and carries into its next integration. The testbench read y2 at the instant rstt_e crossed mid-supply.

## Reading inside one solver step

The testbench ran at xtrtol 7, and the solver took the top-plate, bottom-plate and evaluation edges of the slot end in a single step of 25 to 55 ns (testbench deck with the slot lines, y2 and the A units' nodes saved, ss at 1.62 V and 0 C with low R and C, commit 22e8209). In that step the A units' bottom-plate switches turn off and inject their channel charge into y2. The kick grows with y2 (0.35 mV at y2 = 0.2 V, 0.54 mV at y2 = -0.4 V) and ota2 removes it within about 150 ns. The mid-supply crossing of rstt_e was interpolated inside that step, so the reading took part of the kick, depending on where the step fell.

The testbench now reads y2 at the last time point at which rstt_e still stands above 90 % of the supply, and halfway between the evaluation edge and the next rising clk edge, each against y2 at the end of phase B. It runs at trtol 1, so that the slot-end edges are resolved (steps of 20 to 30 ps in most periods), and loads the slot lines with 50 fF each for the rest of the quantizer's switch gates, as the clkgen testbench does. The deck interpolates the edges of the slot lines itself, because ngspice's meas snaps a crossing to the time point before it when the points lie closer than about a millionth of the time, which near 1 ms is 1 ns. A run now costs 13 to 18 CPU minutes against about 7. The measurement is tested on a deck of sources with known edges, a kick and known hold errors (tests/test_integ2_bench.tcl).

## What the circuit does

With the edges resolved, integ2_hold still misses at ff with 1.62 V, 70 C and low R and C (1.110 mV), and reads 0.873 mV at ff with 1.98 V and high R and C. Both come from the circuit and not from the reading.

| corner | cause | run |
|---|---|---|
| ff, 1.62 V, low R and C | The feedback pair opens from D2 to D3 at the start of phase B as well (the break is made without a latch), and its return at D3 kicks y2 by 10 to 14 mV about 0.6 us after the falling edge. ota2 settles the kick with a time constant of about 0.35 us, and D_r comes only 1.5 us after the edge, so y2 is still 0.4 to 1.1 mV from its held value, in proportion to y2, when the top plates open. 0.3 us after D_r it is within 0.07 mV. | testbench deck with y2, the phases and ota2's inputs saved, commit dfdcc27 |
| ff, 1.98 V, high R and C | D_r comes 3.75 us after the edge and y2 has settled, but rst_e and evl_e start to move about 0.1 ns before rstt_e, whose line carries the fourteen top-plate switches. The bottom-plate switches pull y2 by 0.87 mV before rstt_e falls below 90 % and by up to 1.7 mV before it reaches mid-supply, so the A units take a y2 that is already disturbed. The read before D_r sees only the first part of this. | same deck |

Neither was mended at commit dfdcc27; both are mended at commit 7bfc407 (below). The first needs y2 held through the start of phase B, which the feedback pair can do if it opens only into phase A, or a later D_r at ff. The second needs a stagger at the slot end of about a nanosecond or more between the top-plate, bottom-plate and evaluation edges, where the clock generator gives two inverter delays. Both D_r and the stagger are made in the clock generator.

## Bottom plates against evaluation

The testbench prints rst_evl_gap_ns, the time from the later of rst_e falling through 10 % of the supply and rstb_e rising through 90 % to the earlier of evl_e rising through 10 % and evlb_e falling through 90 %, at every slot end after a falling clk edge. It is negative at every corner run, -0.90 to -2.08 ns, so evaluation begins while the bottom-plate switches are still turning off and y1 and y2 are joined for that time through the A units. The clkgen testbench, with 50 fF on each line and no switch gates, reads slot_gap_ns -0.33 ns at ss and -0.23 ns at ff with 1.98 V and high R and C.

## Figures

integ2 testbench on commit dfdcc27, schematic, `signoff sim`, one corner a run.

| corner | before D_r (mV) | after D_r (mV) | integ2_hold (mV) | gain error (%) | leak (%) | rst_evl_gap_ns | CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | 0.422 | 0.000 | 0.422 | 0.286 | 0.222 | -1.11 | 17.7 |
| ss | 0.360 | 0.003 | 0.360 | 0.305 | 0.246 | -1.70 | 13.7 |
| ff | 0.582 | 0.000 | 0.582 | 0.281 | 0.227 | -0.90 | 16.3 |
| ss, 1.98 V, 0 C, high R and C | 0.258 | 0.000 | 0.258 | 0.294 | 0.221 | -2.08 | 14.7 |
| ff, 1.62 V, 70 C, low R and C | 1.110 | 0.000 | 1.110 | 0.288 | 0.231 | -1.29 | 13.7 |
| ss, 1.62 V, 0 C, low R and C | 0.230 | 0.002 | 0.230 | 0.313 | 0.255 | -1.79 | 13.4 |
| ff, 1.98 V, 70 C, high R and C | 0.873 | 0.000 | 0.873 | 0.279 | 0.222 | -0.93 | 13.2 |

## Mend in the clock generator

Both causes were mended in the clock generator.

- **D_r later.** The D_r ramp capacitor grew from 10.5 by 10.5 um to 12.1 by 12.1 um, so D_r after the falling edge went from 2.43 to 3.19 us at tt. In the clkgen testbench it reads 2.42 us at ff with 1.62 V and low R and C and 4.35 us at worst (ff with 1.98 V and high R and C). Every clkgen row still holds there. ota2 then has about 1.8 us after D3 to settle the kick of the feedback pair's return before the top plates open.
- **Slot end made by sensing.** The first try kept gate delays and the kit delay cell dlygate4sd3_1. rst came from an or3 and rstb from a nor3, each with rstt as an input, and evaluation waited for both rst lines through the delay cell. The integ2 testbench still read rst_evl_gap_ns from -0.69 ns (ff) to -2.26 ns (ss), because the nor3's three stacked pull-ups drive the rstb line so slowly that it reached 90 % of the supply well after the sense had fired at mid-supply. A standalone ngspice run of the clkgen deck outside signoff also stopped at ss on the BSIM4 parameter check of the delay cell's 0.42/0.5 um high-Vt pfet (Dsub negative). signoff's own run of the same deck did not stop, and the cause of that difference was not found. That cell is no longer used.
- **The circuit that landed.** A nor3 of (c2, the delayed D_r, rstt) drives rst through an x2 inverter and rstb through an x2 buffer, so both bottom-plate lines have sharp edges and move only after rstt has crossed the nor3's threshold. Evaluation waits for a nand2 of rstb and the inverse of rst, followed by two long-channel inverters (nfet 0.42/1, pfet 0.84/1 um, the first loaded with 20 fF). In the clkgen testbench with 50 fF on each line, the gap from the later of rst at 10 % and rstb at 90 % to the earlier of evl at 10 % and evlb at 90 % reads 2.3 ns at tt and 4.0 ns at ss. These are extra reads added to a copy of the deck and run outside signoff.

## Figures after the mend

integ2 testbench, `signoff sim` on commit 7bfc407, schematic, one corner a run. The crossed corners ran on a scratch configuration that holds those corners and this testbench's rows.

| corner | before D_r (mV) | after D_r (mV) | integ2_hold (mV) | gain error (%) | leak (%) | rst_evl_gap_ns |
|---|---|---|---|---|---|---|
| tt | 0.045 | 0.000 | 0.045 | 0.286 | 0.223 | 2.25 |
| ss | 0.169 | 0.003 | 0.169 | 0.305 | 0.246 | 3.97 |
| ff | 0.044 | 0.000 | 0.044 | 0.281 | 0.227 | 1.48 |
| ss, 1.98 V, 0 C, high R and C | 0.068 | 0.000 | 0.068 | 0.294 | 0.221 | 2.10 |
| ff, 1.62 V, 70 C, low R and C | 0.136 | 0.000 | 0.136 | 0.289 | 0.234 | 2.41 |
| ss, 1.62 V, 0 C, low R and C | 0.045 | 0.002 | 0.045 | 0.313 | 0.255 | 3.35 |
| ff, 1.98 V, 70 C, high R and C | 0.028 | 0.000 | 0.028 | 0.276 | 0.221 | 1.74 |

At ff with 1.98 V, signoff called integ2_hold "not measured", because it suspected the unit of a figure so far under its limit. The testbench prints mV, so the integ2 bench in signoff/cunning_pair.toml now declares it with as_printed.
