# Whole loop overloads at typical and fast corners

First attempt, measured in the clean-clone run of `signoff run` on the schematic. At ss the loop behaves as the difference equations predict: at -0.2 V its codes stay between 1 and 5 and the mean is 0.9 mV from the input. At tt and ff it does not. With the -3 dBFS sine at tt, 47 % of the codes are 0 or 7, the overload clear fires seven times in 17.5 ms and no stretch of 512 valid codes exists, where the ideal loop gives 11 % extreme codes and never clears. At ff the DC codes spread over the whole range (13.4 mV error at -0.2 V, a clear at +0.2 V), and the two mismatch samples at tt and 0 V read -14.3 and -15.2 mV.

The integrators follow the loop equations in the whole circuit: y2 after each integration equals the quantizer input v computed from y1, y2, y2x and DAC2 within a few millivolts. The quantizer bench, which drives all four of its inputs with static levels, places every transition within 0.03 LSB of its threshold. In the loop, however, about four decisions in ten differ by one code from the quantization of v, some with v 0.12 V from the nearest threshold. The quantization error is therefore larger than one LSB, which the fourth-order noise transfer function turns into overload near -3 dBFS. A Gear run at ff gave the same spread as the trapezoidal runs, so the integration method is not the cause.

The wrong decisions had three causes, each with its own note: the preamplifier was switched on after its summing node had floated (quantizer-preamp-late-bias), the strobe stayed high across the phase edges (comparator-strobe-over-phase-edges), and the solver let held latches flip at internal edges (comparator-latch-flip-solver). With all three repaired, the loop bench at tt and +0.3 V (3.4 ms, 74 decisions after the clear) has 1 decision off Q(v), 0.008 LSB from its threshold, at the whole-circuit settings. The -3 dBFS record has not been completed yet, because of its cost (whole-circuit-cost).
