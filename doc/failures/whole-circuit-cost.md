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

Not fixed. The sine record runs as make sine and sine_sndr stands pending. The next steps are fewer edge bursts per period (a faster StrongARM decision, D1 to D3 closer together) and a common-mode precharge that shortens the clear after reset.
