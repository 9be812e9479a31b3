# Loop at ff: integrator steps off the loop equations

At ff the loop bench (+0.3 V, 3.4 ms) finds integrator steps that miss the loop equations, and the dc run at ff and +0.2 V overloads. Before the chopper integrator's feedback break, the worst y1 step was off by 0.64 V and y2 by 1.94 V, with 8 decisions off Q(v) by more than 0.1 LSB. After it, y1 is off by up to 0.50 V, y2 by up to 1.18 V, and 6 decisions are off. At tt the same bench reads 0.46 mV and 0.76 mV rms.

What the runs show:

| observation | run |
|---|---|
| Several y1 steps are off by one DAC1 unit (0.114 V), as if DAC1 had used one unit fewer than the code two decisions old. | loop bench, ff, before the feedback break |
| The DAC2 nodes match the other path's newest code at every decision outside the clears, so the logic takes the codes that the comparators latched. | same run |
| Once a y2 step goes wrong, y2 runs to about 1.9 V differential, the codes stick at 0 and 7, and the overload clear fires. | both ff runs |
| The start of the evaluation slot (D_r), read from the kick that the A units give y1, falls 1.0 to 2.1 us after the clock edge at ff and 1.1 to 2.7 us at tt, and moves from period to period. The clkgen bench, at a 2 ns largest step, reads 2.41 us at ff and 2.69 us at tt. | loop bench, tt and ff |

Not fixed. The next runs should save the DAC1 selects, lclk, the D_r ramp (rr) and the clock generator's bias (ibias, vbn) in the whole circuit at ff, to tell a wrong DAC1 selection from a disturbed input sample, and to find why D_r moves.
