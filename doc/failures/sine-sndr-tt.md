# Sine record at typical below its limit

The sine_sndr row needs 60 dB from 512 codes of a -3 dBFS sine at tt. Three attempts are recorded.

| attempt | circuit | result |
|---|---|---|
| first | the first transistor circuit | the loop overloaded, because the quantizer decided wrongly (design review rows R14 and R15) |
| second | the repaired quantizer and solver settings | no figure: the run was stopped by its 105-minute limit after more than 90 CPU minutes |
| third | commit 88f4b51, with the clock generator's wider D1 to D3 gaps | 48.05 dB, amplitude 0.565 V, 11.9 % of codes at 0 or 7, 119.3 CPU minutes (sine_record, schematic) |

The third record ran before the chopper integrator's feedback break was merged. In that circuit the loop bench at tt read a y2 step error of 14 mV rms against the loop equations, and a fit gave the chopper integrator a gain of 0.975 and a feedback weight of 0.955 to 0.969. The ideal loop with those two weights reads 69 dB, so they alone do not explain 48 dB. With the feedback break the loop bench reads 0.76 mV rms, but one decision in 71 is off Q(v) by 0.32 LSB, and the loop fails at ff (signoff/pending). A 512-code record resolves 62.5 Hz per bin, so it does not separate harmonics of the 200 Hz tone from shaped noise, and the cause of the shortfall was not found.

The record also costs about two hours of one core, so it runs as make sine and not in signoff run (doc/failures/whole-circuit-cost.md).
