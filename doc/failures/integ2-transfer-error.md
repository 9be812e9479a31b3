# Second integrator: transfer error from kicks around the chop

The chopper integrator should give y2[n] = u[n-1] - y2[n-1] exactly, because the feedback pair only moves charge between islands. A whole-circuit run at tt fitted a gain a = 0.975 and a sign-inverted feedback b = 0.955 to 0.969 instead, with ota2 settled well within its phase. The integ2 testbench reproduced the gain and feedback errors with integ2 alone, driven by the clock generator and loaded as in the path. It did not reproduce the offset, which stayed within 2.3 mV.

## Cause

The quantizer's own A units leave y1 for y2 at the start of their reset slot, at about the time of lclk and some 40 ns before the chop reaches integ2. Their bottom plates pull y2 by a few tens of millivolts, and ota2 needs microseconds to recover. The chop came in the middle of that recovery. Through Cf, the summing nodes follow the output kick, so at the chop the input capacitance of ota2 (about 40 fF a side) held charge that belonged to the feedback capacitor. The moving capacitor took too little charge with it, and the charge left behind joined the capacitor coming from the other side. A fit with a separate weight for each input showed the error exactly, as 7.5 % of y1 - y2[n-1], while the weights of dacx and y2x were within 0.2 % of one.

A second, smaller error came from the side swap of C2. Its bottom plates moved from one side of the other path's y2 to the other side in phase A, while that path held y2 for its own quantizer. This kicked the held y2 by up to a third of its value, and once the first error was fixed the error left at D_r still reached about 4 mV at tt.

## Fix

| change | effect |
|---|---|
| the feedback pair leaves both sides at D1 of phase A and returns at D3, on its new side, together with C1 and C2 | the pair's charge is taken while y2 is still settled, and the kick before lclk reaches only the output |
| C2 doubled to two 0.2 pF units a side, bottom plates shorted to each other in phase A | same weight of 2 y2x, with no load on the other path's y2 during its hold |

The break is made from pat, pbt and pa with kit gates and a delay gate, with no latch, so it also opens the pair from D2 to D3 at the start of phase B. A NOR latch that told the two edges apart changed state between edges in the transient, as a kit flip-flop in the chop register of the testbench did, and the cause was not pursued. An equalizing switch across the summing nodes in the chop gap was tried first and only halved the error, because the charge had already left the feedback capacitor.

The larger C2 lowers ota2's feedback factor in phase A from about 0.30 to 0.23 and adds 0.2 pF to each y2 output while the other path samples it. The ota2 loop-gain testbench still models C2 as 0.2 pF.

## Figures

Each row comes from the integ2 testbench (`signoff sim` on the integ2 bench at each corner). The testbench fits y2[n] = a u[n-1] - b y2[n-1] + c over eight integrations with inputs of both signs, and reads y2 when rstt_e opens the quantizer's own top plates (D_r), against the value held at the end of phase B. The first row is the same testbench on the circuit before the fix, run in plain ngspice and fitted the same way offline.

| corner | gain error (%) | leak (%) | offset (mV) | rms residual (mV) | hold error at D_r (mV) |
|---|---|---|---|---|---|
| tt, before the fix | 0.2 | 6.3 | 2.3 | 22.9 | about 8 |
| tt | 0.29 | 0.23 | 0.00 | 0.01 | 0.45 |
| ss | 0.31 | 0.24 | 0.01 | 0.01 | 0.19 |
| ff | 0.28 | 0.23 | 0.00 | 0.01 | 0.96 |

The remaining gain error and leak are the finite gain of ota2 (63 dB at a feedback factor of 0.23). The hold error is largest at ff, where D_r comes only 1.6 to 1.9 us after the clock edge, and its margin there is small. Most of what is left follows the reconnection of the feedback pair at D3 of phase B.

With C2 at 0.4 pF and another 0.2 pF on each output, ota2 has a gain of 63.3, 62.8 and 63.7 dB, a phase margin of 72, 75 and 69 degrees and a common-mode margin of 103, 104 and 102 degrees at tt, ss and ff. Its loop gain in phase A crosses unity at 78 kHz at tt and 63 kHz at ss.

The hold column above was read at the mid-supply crossing of rstt_e, inside a solver step that held the whole end of the reset slot. The testbench now reads the hold before and after D_r with the edges resolved (see the note on the hold of y2 at the end of the reset slot).
