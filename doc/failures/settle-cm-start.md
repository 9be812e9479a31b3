# Settling bench stepped during the common-mode start

The first settling bench released the clear 70 µs after the supply ramp and applied the 0.68 V step in the first integration phase. It compared that copy with a second one on a 4 kHz clock, whose step came later and whose long phase gave the final value. It read 0.019 % at ss, and the figure did not move with reltol.

The OTA's switched-capacitor common-mode loop advances once a clock period, so its output common mode is still rising long after the supply ramp. At ss, with the clear asserted, y1 common mode was 0.40 V at 0.1 ms, 0.57 V at 0.2 ms, 0.77 V at 0.4 ms and 0.86 V from about 0.9 ms on. Both steps were therefore taken while the common mode was still far below its settled value, and the two copies stood at different common modes when they were stepped, so their difference held the unequal start as well as incomplete settling.

The bench now holds the clear for 16 periods (1 ms) and releases it six periods before the step with the input at the level of DAC1 code 0, so the integrator stays near zero. The six periods bring the OTA inputs from the output common mode, where the short across Ci holds them, back to vcmi (0.757, 0.710, 0.688, 0.678, 0.674 and 0.671 V at ss against 0.672 V). The step phase is then held open by stopping the clock, and one copy is read where its top plates would open at 16 kHz and again 125 µs later, so both readings share one history.

| corner | error_pct | cm_v | step_v |
|---|---|---|---|
| tt | 0.00038 | 0.866 | 0.683 |
| ss | 0.0032 | 0.860 | 0.701 |
| ff | 0.00033 | 0.872 | 0.665 |

At ss, a run with reltol 1e-4 and a 0.2 µs maximum step read 0.00318 % against 0.00317 % at the bench's 1e-3 and 1 µs.
