# Loop at ff: integrator steps off the loop equations

At ff the loop bench (+0.3 V, 3.4 ms) finds integrator steps that miss the loop equations, and the dc run at ff and +0.2 V overloads. Before the chopper integrator's feedback break, the worst y1 step was off by 0.64 V and y2 by 1.94 V, with 8 decisions off Q(v) by more than 0.1 LSB. After it, y1 is off by up to 0.50 V, y2 by up to 1.18 V, and 6 decisions are off. At tt the same bench reads 0.46 mV and 0.76 mV rms.

## What the runs show

| observation | run |
|---|---|
| Several y1 steps are off by one DAC1 unit (0.114 V), as if DAC1 had used one unit fewer than the code two decisions old. | loop bench, ff, before the feedback break |
| The DAC2 nodes match the other path's newest code at every decision outside the clears, so the logic takes the codes that the comparators latched. | same run |
| Once a y2 step goes wrong, y2 runs to about 1.9 V differential, the codes stick at 0 and 7, and the overload clear fires. | both ff runs |
| The start of the evaluation slot (D_r), read from the kick that the A units give y1, falls 1.0 to 2.1 us after the clock edge at ff and 1.1 to 2.7 us at tt, and moves from period to period. The clkgen bench, at a 2 ns largest step, reads 2.41 us at ff and 2.69 us at tt. | loop bench, tt and ff |
| Until the loop leaves its range (about 2 ms), every y1 step is within 15 mV of its equation and every y2 step within 5 mV. The y1 error follows the DAC level (about -14 mV at code 0, +6 mV at code 7), so the first integrator's gain is about 2.7 % low at ff. A loop model with that gain error stays in range, so it is not the cause. | loop bench, ff, after the feedback break |
| The loop leaves its range through wrong decisions: the second odd decision after the clear reads code 2 at v = 47 mV (Q(v) = 4). | same run |
| In that decision both comparator 1 and comparator 3 regenerate correctly (comparator 3 with +18 mV at its summing node, output node oa at 2 mV), and 130 ns later, with the strobe still high and the inputs unchanged, both StrongARMs jump to their other state within one 1 ns step that follows a 32 ns step. The SR latches then follow. | whole circuit at ff to 1.19 ms, comparator nodes saved |
| The quantizer_clocked testbench at ff, at the whole-circuit settings, reads 25 of 58 codes off Q(v), 15 of them farther than 0.1 LSB, and a worst transition 7.4 LSB from its threshold. | quantizer_clocked, ff |
| With chgtol 1e-16 (default 1e-14) the loop bench at ff still fails (y1 off by 452 mV, y2 309 mV rms), now first through an even-path step in which y1 and y2 are both off (by 0.23 and 0.47 V) at 1.45 ms. | loop deck at ff with chgtol 1e-16, 30.3 CPU minutes |

## Cause so far

A flip of a regenerated latch within one step is not physical. The StrongARM nodes hold a few femtocoulombs, below the charge tolerance of 10 fC, so the truncation-error test does not see them jump, and with the trtol of 7 that the whole-circuit decks set, the solver accepts the step. At tt the same change of chgtol to 1e-16 removes the one decision far from Q(v) (none farther than 0.1 LSB, one off by 0.04 LSB), at 1.6 times the CPU time (37.7 against 23.1 CPU minutes under load, 528 against 251 timepoints per path period). See the note on held comparator decisions flipped by the solver.

The second failure at ff is a wrong DAC1 level rather than a disturbed integrator. In the even-path step that ends at 1.4525 ms, y1 moves by -0.13 V where the equation with the code two decisions old (4) gives +0.12 V. Eight DAC1 selects are steady through phase B with six of them asserted, and a step of -0.13 V is what code 6 gives, which is the code of the decision just before (at 1.39 ms). So DAC1 took the newest code instead of the one two decisions old, as if the logic's code register had missed a clock, or the comparators read 5 us after the decision (which the check uses) differed from what the logic latched. That is not resolved yet. The next run should save lclk, the logic's code registers and the SR latch outputs at the moment the logic samples them.

## With the reworked comparator

With 3 by 3 um MIM units on the StrongARM outputs (doc/failures/comparator-offset-at-v.md) the loop bench at ff and +0.3 V made 71 decisions with only one off Q(v), within 0.1 LSB, so the latch flips are gone. The integrator steps still miss the loop equations: y1 by up to 796 mV, y2 by 446 mV rms with a worst step of 2.29 V (schematic, commit ed5bb40, 234.5 timepoints per path period, 28.4 CPU minutes). The DAC1 level of the code two decisions old is the next suspect, as in the step at 1.4525 ms above. Not fixed, so dc_error stays open at ff.

The first step that misses its equations in that run is the even path's at 1.765 ms: y1 moves by -0.133 V where the code two decisions old (4, at 1.640 ms) gives +0.093 V, which is the step of code 6, the newest even code (1.7025 ms), and y2 misses v[n-1] by -485 mV in the same step. One extra rising edge of lclk while half is high would have done both in the logic core (ruled out below): it shifts the even code register a second time, so DAC1 takes the newest code, and it toggles chop_e once more, so the chopper integrator's feedback pair returns on the wrong side. The saved nodes show a burst of time points and a 60 mV dip of the odd DAC2 node at 1704.17 us, 1.67 us after the even clock edge, at the end of the reset slot, which is where such an edge would come from. lclk was not saved in that run, and the run that saves lclk, half and chop_e around that edge was stopped unfinished to leave the machine to the clean-clone run. The logic's input bridge has one threshold at half the supply and no hysteresis.

## lclk and the held decisions

A run of the loop bench deck at ff and +0.3 V to 1.78 ms, with lclk, half, the clock generator's c2 and cr, both chops, the even DAC1 selects and the even comparator outputs saved (schematic, commit f87126d, `signoff sim` of a scratch deck), rules out the extra lclk edge. lclk rises exactly once in each of the 57 half periods, and the even DAC1 selects always hold the DWA run of the code that the logic took at lclk one decision earlier, so the logic and DAC1 agree with each other.

What moves is a held decision. At the even clock edge at 1577.50 us, comparator 5 resolves low (qe5 falls between 0.03 and 0.07 us after the edge), lclk rises 0.41 us after the edge and the logic takes code 4. About 2.1 us after the edge, with the strobe low, qe5 rises again to 1.8 V within one solver step, so the quantizer holds code 5 from then until the next strobe. 2.1 us after the edge is the end of the reset slot (D_r) at ff. The loop bench reads each code 5 us after the edge, so it compares the integrator steps with a code that the logic never used, and part of its y1 error at ff comes from that. The y2 residual (y2[n] against v[n-1]) reads node voltages alone and is not explained by it. A held decision must not change before the next strobe, so this is a fault of the circuit and not of the check, and it is the next thing to mend. The same kind of late flip at D_r was seen at tt when the clock generator's Schmitt triggers were replaced by second starved stages (doc/failures/whole-circuit-cost.md).

## Cause found, fix not yet landed

A longer run with more nodes saved (schematic, ff, loop bench deck at +0.3 V, 3.4 ms, commit f87126d) found two bistable stages that change state within single solver steps of 370 to 420 ns at the end of the reset slot. The Schmitt trigger of the D_r delay rose and fell back within one pass of its ramp after the rising edges at 2140, 2452.5 and 2702.5 us, so lclk (the exclusive OR of c2 and cr) gave the logic a second rising edge with half high. The even code register shifted twice and chop_e toggled twice, and the next even step put y2 on the wrong side (-0.150 V against v[n-1] of 0.159 V) and y1 one DAC1 unit off. The comparators' SR latches, held only by their long keepers while the strobe is low, swapped a held decision in the same kind of step (qe5 at 1579.62 us, above). With a step that long, the node capacitances no longer hold either stage, and at the whole-circuit trtol the truncation-error test accepts the jump. The earlier run above that saw no extra lclk edge stopped at 1.78 ms.

A fix was made and run outside the landed circuit: the D_r delay ends in a second starved stage without hysteresis, and the SR latch is set and reset through inverters and held by a cross-coupled keeper pair limited to about 25 nA. On that circuit the loop bench at ff read 71 decisions, 3 off Q(v), none farther than 0.1 LSB, y1 error 5.57 mV and y2 error 0.63 mV rms, against 793 mV and 337 mV rms before (231.1 time points per path period, 31.9 CPU minutes). It has not been through the block benches at every corner, a dc run or a clean-clone CI run, so it is not in the cells yet, and dc_error at ff stays open.
