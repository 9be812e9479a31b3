# Whole-circuit runs cost more than CI allows

With the solver settings that keep comparator decisions intact (Gear, reltol 3e-3, bypass, xtrtol 7), a whole-circuit run takes about 240 time points per path period at 11 to 12 Newton iterations per point, or about 6.5 minutes of one core per simulated millisecond at tt. The 10 ms dc run then costs about an hour and the 18.2 ms sine record about two, against budgets of 25 and 75 minutes, and the sine record alone would take longer than a CI run may.

Where the time points fall in a period (loop bench, tt):

| after each clk edge | time points per path period |
|---|---|
| 0 to 0.2 us (strobe, seven StrongARM decisions, strobe end) | 70 |
| 0.3 to 0.6 us (D1 to D3, lclk, the logic's outputs) | 81 |
| 2 to 3 us (end of the reset slot at D_r) | 26 |
| the rest of the 31.25 us half period | 63 |

Short runs of 0.6 ms after a shortened clear gave, against 231 s for the accepted settings: 183 s with trapezoidal integration, 141 s with reltol 1e-2, 311 s without bypass, 316 s with the sparse solver in place of KLU, and 221 s with abstol 1e-9 and vntol 1e-5. Trapezoidal integration flips held latches, and reltol 1e-2 put 10 of 74 decisions off Q(v), so neither was kept.

After the clock generator's D1 to D3 gaps were widened to about 200 ns each (doc/failures/integ2-chop-after-integration-start.md), the loop bench at tt took 246.8 time points per path period and 22.1 CPU minutes for 3.4 ms. Closer edges are therefore not an option: the solver must not hold two of them in one step. Three looser settings were tried on 2.6 ms of the same loop at +0.3 V (48 decisions), against an estimated 17 CPU minutes at the accepted settings:

| setting | CPU minutes | decisions off Q(v) | of them farther than 0.1 LSB |
|---|---|---|---|
| accepted (reltol 3e-3, xtrtol 7, 2 us step) | about 17 | 1 | 0 |
| reltol 5e-3 | 12.6 | 4 | 3 (worst 0.48 LSB) |
| reltol 1e-2 | 11.3 | 8 | 3 |
| xtrtol 20 | 11.5 | 11 | 5 |
| 5 us largest step | more than 14.6 (stopped) | not read | not read |

None was kept, because each put decisions off Q(v) by more than 0.1 LSB, which the loop_wrong_far row forbids.

Not fixed. The sine record runs as make sine and sine_sndr stands pending. What is left is the circuit's own event count per period (two strobes with seven StrongARM decisions each, three phase edges and lclk per clock edge, the end of the reset slot) and the time of the clear after reset.
