# Whole loop overloads at typical and fast corners

First attempt, measured in the clean-clone run of `signoff run` on the schematic. At ss the loop behaves as the difference equations predict: at -0.2 V its codes stay between 1 and 5 and the mean is 0.9 mV from the input. At tt and ff it does not. With the -3 dBFS sine at tt, 47 % of the codes are 0 or 7, the overload clear fires seven times in 17.5 ms and no stretch of 512 valid codes exists, where the ideal loop gives 11 % extreme codes and never clears. At ff the DC codes spread over the whole range (13.4 mV error at -0.2 V, a clear at +0.2 V), and the two mismatch samples at tt and 0 V read -14.3 and -15.2 mV.

The integrators follow the loop equations in the whole circuit: y2 after each integration equals the quantizer input v computed from y1, y2, y2x and DAC2 within a few millivolts. The quantizer bench, which drives all four of its inputs with static levels, places every transition within 0.03 LSB of its threshold. In the loop, however, about four decisions in ten differ by one code from the quantization of v, some with v 0.12 V from the nearest threshold. The quantization error is therefore larger than one LSB, which the fourth-order noise transfer function turns into overload near -3 dBFS. A Gear run at ff gave the same spread as the trapezoidal runs, so the integration method is not the cause.

Not fixed yet. Next: save the comparator inputs and the summing-capacitor bottom plates in a short whole-circuit run at tt, and compare them with (v - t_k)/3 at each strobe, to find which term the quantizer loses in operation.
