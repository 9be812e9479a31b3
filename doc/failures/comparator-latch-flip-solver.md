# Comparator: held decisions flipped by the solver

With the strobe ending well before the phase edges, a clocked quantizer with static inputs (v = 0.414 V, every comparator above its threshold) still lost decisions: in one accepted time step of 18 ns that spanned the falling edge of the strobe, the StrongARM output rose from 0 to 1.8 V and the SR latch settled in its other state, q falling from 1.8 V to 0.06 V while both of its set inputs stayed high. Other flips happened in a 0.2 ns step at D1 with the set inputs within 25 mV of the supply. Neither is physical, because a NAND latch whose inputs are both high holds its state.

The clocked quantizer was run for 200 or 400 us (three or six decisions) at several settings. A held code was read 20 us and 61 us after each strobe after the first, and every comparator should have read 1.

| method | reltol | bypass | trtol | held codes wrong | timepoints per path period |
|---|---|---|---|---|---|
| trap | 3e-3 | on | 7 | 1 of 4 | 149 |
| trap | 3e-3 | off | 7 | 2 of 4 | 148 |
| gear | 1e-3 | off | 7 | 2 of 4 | 289 |
| gear | 1e-3 | off | 7, with 20 fF on q and qb | 2 of 4 | 295 |
| trap | 3e-3 | on | 1 | 5 of 10 | 272 |
| gear | 1e-3 | off | 1 | 0 of 10 | 641 |
| gear | 3e-3 | on | 1 | 0 of 10 | 342 |

Trapezoidal integration, and any trtol above 1, let the solver take a step across an internal edge and land the latch in its other state. Neither 20 fF on q and qb nor long-channel feedback devices in the latch removed the flips, so the latch was left as it was. The whole-circuit settings are therefore Gear at reltol 3e-3 with bypass and the trtol of 1 that the XSPICE devices impose (no xtrtol), kept only because the loop bench at those settings has no more decisions off Q(v) than the tight reference.

## With xtrtol 7

The whole-circuit decks later set xtrtol to 7 again, because trtol 1 doubled the cost of every run. At those settings the flips came back. At ff two StrongARMs of the odd quantizer jumped to their other state within one 1 ns step, 130 ns into the strobe, with their inputs unchanged (whole circuit at ff, comparator nodes saved). The nodes of a StrongARM hold a few femtocoulombs, less than the default chgtol of 1e-14 C, so the truncation-error test does not see them move. With chgtol 1e-16 the loop bench at tt has no decision farther than 0.1 LSB from Q(v) (against one at 0.32 LSB at the accepted settings), at 1.6 times the CPU time. The accepted settings are unchanged for now, and the loop_wrong_far row stays pending.

## At the end of the reset slot

At ff a held decision also swapped with the strobe low, 2.1 us after the strobe, within one 374 ns step in which the D_r trigger of the clock generator switched. The StrongARM outputs stayed at the supply through that step, so the SR latch alone had moved: in so long a step its 50 fF outputs no longer hold it, and its full-strength feedback makes the swapped state a solution of the step. The latch is now held by keepers limited to about 25 nA, which cannot move its outputs by more than 0.2 V in a 0.4 us step (see the note on the loop at ff).
