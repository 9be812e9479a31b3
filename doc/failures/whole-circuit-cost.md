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

## Where the Newton iterations go

The figures in this section and the next are from the schematic at tt (netlists of commit 0920480), on a copy of the loop bench deck at +0.3 V with its stop time cut to 0.6 ms and `rusage all` after `run`. The copy covers the supply ramp, the reset and 16 clock edges of the clear. Its iteration and time point counts repeat exactly from run to run. Its CPU seconds do not, because the machine is shared, and they spread by about 15 % for equal work.

At the accepted settings the copy took 39,494 Newton iterations over 3,125 time points, 778 of them rejected, and 274.8 s of CPU, or 458 s per simulated millisecond. Matrix load took 200 s, factorization 40 s and the solves 11 s, so the time is device evaluation at about 7 ms per iteration for 7,625 equations.

The block testbenches were run at the same settings (the whole-circuit options, xtrtol 7, 2 us largest step):

| testbench | simulated | equations | iterations | time points | rejected | iterations per point | CPU s |
|---|---|---|---|---|---|---|---|
| clkgen | 110 us | 1,466 | 5,261 | 640 | 186 | 8.2 | 7.0 |
| comparator, strobes from sources | 2.0 ms | 186 | 125,913 | 30,367 | 1,677 | 4.1 | 17.9 |
| quantizer_clocked, cut to 12 decisions | 0.91 ms | 3,045 | 37,163 | 3,477 | 1,000 | 10.7 | 170 |
| integ2 | 1.56 ms | 3,030 | 61,930 | 5,768 | 1,438 | 10.7 | 168 |
| whole circuit | 0.6 ms | 7,625 | 39,494 | 3,125 | 778 | 12.6 | 275 |

The ota1 and ota2 testbenches are AC analyses and have no transient to count. The clock generator sets the time grid: alone, it takes 86 accepted points per half period once its bias has settled, against 114.5 in the whole circuit. Iterations per point are 4 in the comparator, whose strobe comes from sources, and 8 to 11 in every testbench that contains the clock generator.

Per half period, by window after the clock edge (whole circuit, from a run that stops and resumes at each window edge, which adds a few points after every stop):

| window | events | iterations | accepted | rejected |
|---|---|---|---|---|
| 0 to 0.1 us | clock edge, strobe, seven StrongARM decisions | 325 | 22.3 | 4.7 |
| 0.1 to 0.25 us | strobe end (D_s) | 214 | 12.5 | 4.6 |
| 0.25 to 0.45 us | D1, top plates open | 241 | 13.6 | 5.4 |
| 0.45 to 0.7 us | D2, lclk and the logic's outputs | 353 | 24.9 | 6.4 |
| 0.7 to 1.2 us | D3, phases close | 243 | 17.8 | 6.1 |
| 1.2 to 2.2 us | none | 38 | 7.2 | 0.4 |
| 2.2 to 3 us | D_r, end of the reset slot | 239 | 12.0 | 4.9 |
| 3 to 31.25 us | none | 85 | 24.3 | 2.0 |
| half period | | 1,737 | 134.6 | 34.5 |

Each of the six events costs 210 to 350 iterations at 10 to 14 iterations per point, while the quiet 29 us cost 7 %. The logic's outputs add about 90 iterations to D2: in the clkgen testbench that window takes 367 iterations with the logic and 277 without it.

Failed Newton solves are a large share. ngspice raises any Newton iteration limit below 100 to 100, so itl4 has no effect (itl4 of 6 and of 40 gave identical counts in the clkgen testbench), and a time point that does not converge costs 100 iterations before its step is cut by 8. An accepted step of exactly a quarter of the step before it marks a doubled step that failed. The copy shows 2.25 such steps and 0.5 double failures per half period, which is at least 16 % of the iterations, at D_s, D1, D2, D3 and D_r. The count stays between 1.75 and 3.5 per half period under every trial below, trtol 1 included, so the failures come with the events and not with the size of the step that reaches them. The quantizer_clocked testbench, which has the clock generator and one quantizer but no integrators and no logic, shows 2.2 failures per half period by the same count (12 decisions), and the clkgen testbench alone 0.5. In that testbench, preamplifiers held on raised the iterations from 37,163 to 40,414, and a strobe held low (no decisions at all) gave 38,681, so neither the preamplifier enables nor the decisions cause the failures. With the summing-capacitor switches held in their reset slot it took 37,263 iterations and showed 1.8 failures per half period, so those switches do not cause them either. What is left in that testbench is the clock generator driving its real loads, the DAC2 tap mux and the testbench's own stepped sources, and the next cut should be sought among those.

## Trials

Every trial ran on the same 0.6 ms copy, and its CPU per simulated millisecond is the copy's CPU divided by 0.6 ms, start-up included. A trial that cut the cost enough to be worth keeping was then judged by the loop bench at tt on the schematic (commit 0920480, with the trial's setting in the shared harness), which must not show more decisions off Q(v), or farther than 0.1 LSB from a threshold, than the accepted settings do.

| trial | iterations | time points | rejected | CPU s per simulated ms | loop bench at tt |
|---|---|---|---|---|---|
| accepted settings | 39,494 | 3,125 | 778 | 458 | 71 decisions, 3 off Q(v), 1 farther than 0.1 LSB (0.32 LSB), y1 0.46 mV, y2 0.76 mV rms, 29.53 CPU minutes |
| chgtol 5e-14 | 36,446 | 2,412 | 535 | 441 | not run |
| chgtol 1e-13 | 32,962 | 2,102 | 400 | 397 | 71 decisions, 6 off Q(v), 3 farther than 0.1 LSB (1.42 LSB), y1 674 mV, y2 343 mV rms, 22.84 CPU minutes |
| chgtol 3e-13 | 30,858 | 1,641 | 197 | 423 | 71 decisions, 14 off Q(v), 11 farther than 0.1 LSB (7.55 LSB), y1 913 mV, y2 119.8 mV rms, 24.24 CPU minutes |
| chgtol 1e-12 | 31,965 | 1,518 | 161 | 407 | not run |
| xtrtol 10 | 38,085 | 2,853 | 696 | 438 | not run |
| xtrtol 3 | 54,443 | 4,856 | 1,326 | 697 | not run |
| xtrtol 1 | 65,270 | 8,296 | 2,190 | 911 | not run |
| trapezoidal, xmu 0.3 | 36,879 | 2,379 | 414 | 480 | not run |
| vntol 1e-4, abstol 1e-10 | 39,840 | 3,147 | 774 | 468 | not run |
| adc_bridge and d_cosim delays of 10 ps | 40,273 | 3,214 | 784 | 478 | not run |
| 30 fF on each Schmitt trigger output | 39,900 | 3,209 | 799 | 570 | not run |
| strobe end 60 ns before D1 (Cds 3 um by 3 um) | 42,676 | 3,294 | 813 | 511 | not run |

A looser charge tolerance removes time points faster than work: at chgtol 3e-13 the copy has half the points at one and a half times the iterations per point, and the CPU falls by 8 %. Both values judged in the loop let the integrators take steps that the loop equations do not allow (y1 off by up to 0.91 V at 3e-13 and 0.67 V at 1e-13), most likely because the charge on the 57 fF DAC units and the 0.2 pF integ2 capacitors is then below the tolerance, so chgtol stays at the ngspice default of 1e-14. Trapezoidal integration with damping saves points but not CPU. Bridge delays and dac_bridge edges of 30 ps, 100 ps and 1 ns move the clkgen testbench by less than its own spread. Larger capacitance on the Schmitt trigger outputs changes nothing, and a strobe that ends just before D1 costs 8 % more, so the strobe end stays a burst of its own.

No trial was kept. The best safe figure is still the accepted setting, and none of the trials reached the 40 % cut that the 25 and 75 core-minute budgets need.

Not fixed. The sine record runs as make sine and sine_sndr stands pending. The cost is set by six events per half period (clock edge with the decisions, D_s, D1, D2 with the logic, D3, D_r) at 200 to 350 Newton iterations each, and by the failed Newton solves at those events. Solver settings that thin the time points either raise the iterations per point or corrupt the integrator steps, and merging the strobe end into the D1 burst costs more, so a further cut must come from the circuit that moves at the phase edges, starting with the clock generator under its real loads.
