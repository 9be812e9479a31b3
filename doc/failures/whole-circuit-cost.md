# Whole-circuit runs cost more than CI allows

With the solver settings that keep comparator decisions intact (Gear, reltol 3e-3, bypass, xtrtol 7), a whole-circuit run takes about 240 time points per path period at 11 to 12 Newton iterations per point, or about 6.5 minutes of one core per simulated millisecond at tt. The 10 ms dc run then costs about an hour and the 18.2 ms sine record about two, against budgets of 25 and 75 minutes, and the sine record alone would take longer than a CI run may.

Those CPU times, and the ones in the tables below, were measured on an earlier machine. In the clean-clone run at commit 6c2900a, on a machine of 8 cores (AMD EPYC) with one ngspice thread a run and nothing else running, the same circuit and settings cost 2.7 to 3.2 minutes of one core per simulated millisecond: 27.8 and 26.6 CPU minutes for the two 10 ms dc runs at tt (same figures as before: 1.79 and 0.89 mV), 10.8 for the 3.4 ms loop bench (29.0 at commit 20393b6) and 2.8 to 3.3 for a model bench run (10.8 to 12.5), and .ci/run took 29 minutes. The loop bench takes about as many time points per path period as before (241.4 against 240), and the figures are the same, so the machine, not the circuit or the solver's path, made the difference. A 256-code run is then about 11 % over its 25-minute budget. Which runs CI leaves out was decided on the earlier figures; signoff/pending says which of them would now fit.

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

## Second starved stages in place of the Schmitt triggers

The comparator rework changed the circuit after the trials above, so the copy was measured again on commit ed5bb40 with the same deck (loop bench at +0.3 V, stop time 0.6 ms, `rusage all` after `run`). Every figure in this section is from the schematic at tt. The machine ran 14 to 20 other simulations at the time, so CPU seconds here cannot be compared with those of the section before, and the iteration and time point counts are the figures to compare. The CPU column is the user and system time of the whole ngspice run divided by 0.6 ms, and about 110 s of it is the expansion of the deck before the transient starts.

### Where the iterations went

The clkgen testbench deck was run at the whole-circuit settings (Gear, reltol 3e-3, bypass, KLU, xtrtol 7, 2 us largest step). Its Schmitt triggers were then cut to plain stacked inverters by removing their two feedback devices, which is a diagnostic only, because such an inverter conducts for microseconds on a slow ramp (R11).

| clkgen testbench, 110 us | iterations | time points | rejected |
|---|---|---|---|
| Schmitt triggers | 5,402 | 625 | 176 |
| feedback devices removed | 3,992 | 591 | 167 |
| second starved stage, 1 uA, switches W 0.42 L 0.15 | 3,928 | 510 | 122 |
| 2 uA second starved stage, long switches (below) | 3,298 | 495 | 123 |

The positive feedback of the Schmitt triggers, and not the ramps or the gates after them, cost a quarter of the clock generator's own iterations. Every event that the whole circuit pays for after the clock edge (D_s, D1, D2, D3 and D_r) is the flip of one of those five triggers, and each flip switches the phase, slot or strobe lines of both paths in the same step. In the whole circuit the 2 uA stage removed 28 % of the iterations (below), where each flip lands on the real switch loads rather than on the testbench's estimates.

With the 2 uA stage, a run that stops and resumes at window edges gave, for one rising and one falling half period at 515 us (during the clear after reset):

| window after the clk edge, rising / falling | events | iterations, rising | iterations, falling |
|---|---|---|---|
| 0 to 0.25 us / 0 to 0.2 us | clock edge, strobe, decisions, D_s | 651 | 646 |
| to 0.5 us / to 0.37 us | D1 | 97 | 383 |
| to 0.75 us / to 0.56 us | D2, lclk and the logic's outputs | 412 | 441 |
| to 1.2 us / to 1.0 us | D3 | 136 | 106 |
| to 2.2 us / to 1.3 us | none | 25 | 14 |
| to 3.0 us / to 2.2 us | D_r | 170 | 175 |
| rest of the half period | none | 68 | 58 |

The clock edge with the seven decisions and the strobe end is now the largest item, followed by D2 with the logic. D1, D3 and D_r fell to 100 to 175 iterations, except D1 after the falling edge, which comes only about 100 ns after the strobe end. A stop adds a few points after it, so these figures are high by a few percent against an uninterrupted run.

### Trials

| trial | iterations | time points | rejected | CPU s per simulated ms |
|---|---|---|---|---|
| accepted settings, Schmitt triggers (ed5bb40) | 37,264 | 3,001 | 743 | 661 |
| second starved stage, 1 uA, switches W 0.42 L 0.15 | 26,848 | 2,673 | 604 | 536 |
| 2 uA second starved stage, long switches | 26,986 | 2,619 | 621 | 491 |
| 2 uA stage, with minbreak 1e-10 | 26,003 | 2,548 | 590 | 473 |
| 2 uA stage, strobes held low (no decisions, diagnostic) | 19,775 | 2,195 | 498 | 422 |
| 2 uA stage, the logic's lclk input held low (diagnostic) | 25,813 | 2,344 | 623 | 498 |
| 2 uA stage, with chgtol 1e-16 | 30,096 | 5,686 | 1,451 | 548 |
| 2 uA stage, with chgtol 1e-15 | 29,687 | 3,989 | 1,037 | 551 |
| 2 uA stage, with maxord 3 | 27,576 | 2,602 | 613 | 530 |

With the strobes held low the copy needs 27 % fewer iterations, so the decisions (StrongARM regeneration, the SR latches and what follows them) cost about a quarter of the rest. Holding the logic's clock saves only 4 % of the iterations, although it removes 10 % of the time points. Three quarters of the work is therefore still the clock generator's edges landing on the switches of both paths. A minimum breakpoint spacing of 0.1 ns, which merges the bridges' breakpoints, saved another 4 %, too little to judge in the loop, and a Gear order of up to 3 saved nothing.

A charge tolerance of 1e-16, which lets the truncation-error test see the few femtocoulombs on a StrongARM or SR latch node, nearly doubles the time points but brings the iterations per point down from 10.3 to 5.3. With the second starved stages it costs 17 % less CPU than the accepted settings with the Schmitt triggers, and 1e-15 costs the same with fewer points. That is below the 25 % at which the loop bench is run, so it was not judged in the loop, but it is the setting that removed the far decisions before (see the note on comparator decisions flipped by the solver).

The 1 uA stage with short switches cut as much, but its threshold was set by whichever of its two starving currents was the larger, which is a matter of mismatch. At tt it switched early on the falling clk edge, which gave D1 after 200 ns and D3 after 400 ns, and chop_lead read 93.6 ns against its 100 ns floor. In the 2 uA stage the switches are long (L 1 um) and the pmos is three times as wide as the nmos, so the switches and not the starving devices set the threshold, which read 0.65 V for a falling ramp and 0.70 V for a rising one at tt. The starving current of 2 uA then only bounds the current through the stage while the ramp is mid-rail. A starved stage was also the clock generator's first form (see the note on clock generator simulation cost), where a starving current near the ramp's own made slow intermediate nodes that the solver followed for tens of nanoseconds.

Because the threshold is below mid-rail, the falling clk edge now runs faster than the rising one. Cd2 and Cd3 were enlarged from 2.2 by 2.2 um to 2.4 by 2.4 um, so that D1 to D2 and D2 to D3 stay at 170 ns or more on the falling edge.

| clkgen bench (2 ns step, block settings) | tt | ss | ff | row |
|---|---|---|---|---|
| chop_gap | 194.4 ns | 201.1 ns | 184.3 ns | positive |
| chop_lead | 184.4 ns | 186.7 ns | 178.7 ns | at least 100 ns |
| strobe_lead | 113.9 ns | 133.1 ns | 89.3 ns | at least 20 ns |
| pre_lead | 0.997 us | 1.118 us | 0.766 us | at least 0.5 us |
| pre_hold | 113.7 ns | 132.8 ns | 89.1 ns | at least 20 ns |
| D1, D2, D3 after the rising edge | 370, 620, 869 ns | 413 ns, not read, not read | 378, 645, 912 ns | |
| D1, D2, D3 after the falling edge | 274, 468, 654 ns | 300 ns, not read, not read | 250, 433, 614 ns | |
| D_r, rising and falling | 2.55, 1.65 us | 2.74, 1.81 us | 2.55, 1.38 us | |
| clock generator supply current | 0.287 uA | 0.251 uA | 0.448 uA | |

Before the change the bench read 229.1, 227.7, 170.4, 1.715 and 170.3 (same units) at tt. The clock generator's supply current at tt fell from 0.45 to 0.29 uA in the clkgen deck at the whole-circuit settings with a 20 ns largest step, because the Schmitt triggers' input stacks conducted without a current limit while the ramps crossed them.

### Loop bench

The 2 uA stage was judged by the loop bench at tt (3.4 ms, +0.3 V), and the unchanged circuit of ed5bb40 was run just after it under the same machine load.

| loop bench, tt | decisions | off Q(v) | farther than 0.1 LSB | y1 error | y2 error | time points per path period | CPU minutes |
|---|---|---|---|---|---|---|---|
| Schmitt triggers (ed5bb40) | 71 | 0 | 0 | 0.52 mV | 0.64 mV rms | 240.1 | 33.51 |
| 2 uA second starved stages | 71 | 4 | 2 (worst 0.38 LSB) | 114.01 mV | 0.69 mV rms | 214.2 | 26.23 |

The one y1 step off its equation is one DAC1 unit (114 mV), two decisions after the even decision at 1.8275 ms, which the check reads as code 7 where Q(v) is 6. The saved outputs show why. The even comparators held code 6 through the strobe and at lclk, where the logic took it. qe7 then rose from 0 to 1.5 V within one solver step from 1.96 to 2.29 us after the clk edge, and on to 1.8 V over the next 130 ns, with no clock generator edge in that interval (the odd path left its reset slot at 2.6 us). DAC1 used code 6 and the check used code 7. A held decision thus changed state well after the logic had sampled it. The other decision farther than 0.1 LSB (even path, 3.39 ms, read as code 3 where Q(v) is 4) is of the same kind: the logic took code 4, and qe3 fell in one step 2.56 us after the edge, as the odd path left its reset slot. The unchanged circuit had no decision off Q(v), so these late flips came with the change, although no clock generator edge falls where the first of them happened. Their cause is not found. They were later explained by the loop at ff (see the note on the loop at ff): an SR latch whose outputs are held only by its own full-strength feedback can swap within any long solver step, with or without a clock edge in it, and the second starved stages changed where the long steps fell. The latch has since been rebuilt with current-limited keepers, and the D_r delay now ends in a second starved stage of this kind, but the other four delays keep their Schmitt triggers and the trial above was not repeated.

Not kept. The 2 uA second starved stage cut the copy's iterations by 28 % and the loop bench's CPU by 22 % (26.23 against 33.51 minutes) and time points by 11 %, met every clkgen row at tt, ss and ff, and lowered the clock generator's current, but it put two decisions 0.33 and 0.38 LSB off Q(v) and one y1 step off by a DAC1 unit, which the loop_wrong_far and loop_y1_error rows forbid. The Schmitt triggers stay. Even with it the cost would be about 1.3 times lower, short of the 2.5 that the budgets need. The next runs should save the even comparators' StrongARM and SR latch nodes from 1.8 to 1.83 ms with the 2 uA stage, to find what moves qe7 at 2 us, and judge the stage with chgtol 1e-16, which costs 17 % less than the accepted settings on the copy.

### Second starved stages after the latch rebuild

With the SR latches held by current-limited keepers, the trial was repeated on the present circuit. D1, D2, D3 and D_s each end in a second starved stage of the D_r kind followed by two kit inverters, with long switches (L 1 um), a pmos switch of W 1.26 um and an nmos switch of W 0.42 um, and starving devices of about 2 uA (pmos W 2 L 0.5 from ibias) and 3 uA (nmos W 4 L 0.5 from vbn). With the switch sizes of the D_r stage itself (pmos 0.42, nmos 1.26) the threshold sat near 0.53 V, and the falling clk edge gave D1 to D2 and D2 to D3 gaps of only 131 ns at tt, so the wider pmos of the first trial was used. Cd2 and Cd3 were enlarged from 2.2 by 2.2 um to 2.4 by 2.4 um, as in that trial.

| clkgen bench | tt before | tt | ss | ff | row |
|---|---|---|---|---|---|
| chop_gap | 228.1 ns | 185.7 ns | 189.3 ns | 204.4 ns | positive |
| chop_lead | 226.2 ns | 183.8 ns | 185.8 ns | 205.3 ns | at least 100 ns |
| strobe_lead | 169.0 ns | 110.6 ns | 119.6 ns | 117.6 ns | at least 20 ns |
| pre_lead | 2.369 us | 2.552 us | 2.801 us | 2.225 us | at least 0.5 us |
| pre_hold | 168.9 ns | 110.5 ns | 119.5 ns | 117.6 ns | at least 20 ns |
| slot_gap_ns | 2.5 ns | 2.5 ns | 4.4 ns | 1.7 ns | positive |
| D1, D2, D3 after the rising edge | 366, 597, 830 ns | 338, 566, 798 ns | 382, 637, 895 ns | 292, 496, 703 ns | |
| D1, D2, D3 after the falling edge | 364, 592, 819 ns | 267, 452, 637 ns | 278, 466, 654 ns | 301, 519, 740 ns | |
| clock generator supply current | 0.356 uA | 0.292 uA | 0.259 uA | 0.401 uA | |

The loop bench at tt was run on both circuits at the same time, under the same machine load (five to six other ngspice runs), and once before that on the changed circuit under a similar load.

| loop bench, tt | decisions | off Q(v) | farther than 0.1 LSB | y1 error | y2 error rms (worst) | time points per path period | CPU minutes |
|---|---|---|---|---|---|---|---|
| Schmitt triggers | 71 | 1 | 0 (worst 0.004 LSB) | 0.48 mV | 0.65 mV (1.15 mV) | 249.2 | 16.83 |
| second starved stages | 71 | 1 | 0 (worst 0.001 LSB) | 0.45 mV | 0.74 mV (1.25 mV) | 232.0 | 15.13 |
| second starved stages, earlier run | 71 | 1 | 0 (worst 0.001 LSB) | 0.45 mV | 0.74 mV (1.25 mV) | 232.0 | 14.97 |

Decisions and integrator steps match those of the Schmitt triggers, and no held decision changed late. The cost fell by only 10 % in CPU and 7 % in time points, against 22 % and 11 % in the first trial, and the cause of the smaller cut was not measured. Not kept, because a 10 % cut does not pay for a new threshold stage in four delays and the reruns of every clocked bench at every corner that it needs. The integ2 and quantizer_clocked benches were not run on it. The trial is not part of the design.

## Looser relative tolerance on the present circuit

The loop bench at tt was run at reltol 5e-3 and 1e-2 (benches/harness.inc changed in a copy of the project at commit f6b30f0), side by side with the accepted setting and under the same load (three loop runs and a sine record).

| loop bench, tt | decisions | off Q(v) | farther than 0.1 LSB | y1 error | y2 error rms (worst) | time points per path period | CPU minutes |
|---|---|---|---|---|---|---|---|
| reltol 3e-3 (accepted) | 71 | 1 | 0 (worst 0.004 LSB) | 0.48 mV | 0.65 mV (1.15 mV) | 249.2 | 14.47 |
| reltol 5e-3 | 71 | 0 | 0 | 0.54 mV | 0.86 mV (1.61 mV) | 205.0 | 12.12 |
| reltol 1e-2 | 71 | 2 | 0 (worst 0.029 LSB) | 0.64 mV | 1.07 mV (2.51 mV) | 174.1 | 11.32 |

With the rebuilt latches neither setting puts a decision far from Q(v), unlike the trial on 2.6 ms above, but the CPU falls by only 16 and 22 %, because the iterations per point rise as the points thin. The integrators' step errors grow with the tolerance, and the error on y2 is shaped by only one order before it reaches the output, so it adds to the in-band noise of the sine record, whose gap to the model is not explained. The accepted setting therefore stays.
