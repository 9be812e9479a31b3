# Sine record at typical

The sine_sndr row needs 60 dB from 512 codes of a -3 dBFS sine at tt. Six attempts are recorded, and the fourth and sixth meet the limit outside CI.

| attempt | circuit | result |
|---|---|---|
| first | the first transistor circuit | the loop overloaded, because the quantizer decided wrongly (design review rows R14 and R15) |
| second | the repaired quantizer and solver settings | no figure: the run was stopped by its 105-minute limit after more than 90 CPU minutes |
| third | commit 88f4b51, with the clock generator's wider D1 to D3 gaps | 48.05 dB, amplitude 0.565 V, 11.9 % of codes at 0 or 7, 119.3 CPU minutes (sine_record, schematic) |
| fourth | commit 0920480, with the chopper integrator's feedback break | 73.3 dB, amplitude 0.565 V, offset -0.004 mV, 13.9 % of codes at 0 or 7, 154.1 CPU minutes on a shared machine (sine_record, schematic) |
| fifth | commit 22e8209, after the comparator rework | no figure: the record reached the bench's 180-minute limit unfinished, on a machine about three times slower than the one of the sixth |
| sixth | commit f6b30f0, after the clock generator's slot-end mend | 75.88 dB, amplitude 0.565 V, offset -0.0004 mV, 11.9 % of codes at 0 or 7, 85.4 CPU minutes beside six to eight other ngspice runs (sine_record, `signoff sim`, schematic); the noiseless model from the same start reads 76.91 dB, a gap of 1.02 dB |

The third record ran before the chopper integrator's feedback break was merged. In that circuit the loop bench at tt read a y2 step error of 14 mV rms against the loop equations, and a fit gave the chopper integrator a gain of 0.975 and a feedback weight of 0.955 to 0.969. The ideal loop with those two weights reads 69 dB, so they alone do not explain 48 dB. With the feedback break the loop bench reads 0.76 mV rms, but one decision in 71 is off Q(v) by 0.32 LSB, and the loop fails at ff (signoff/pending). A 512-code record resolves 62.5 Hz per bin, so it does not separate harmonics of the 200 Hz tone from shaped noise, and the cause of the shortfall was not found.

The fourth record shows that the shortfall came from the chopper integrator's transfer error. The same SNDR routine reads 77.3 dB on 512 codes of the ideal loop (the loop equations with an ideal 3-bit quantizer, same input), so the circuit loses about 4 dB against it.

The design review read 63.47 dB from a record of the landed circuit after the comparator rework, about 8 dB under the noiseless model, with the excess noise rising toward the band edge. It named two suspects: DAC2 settling cut short by the end of the reset slot at D_r, and the leftover stored as comparator offset. The sixth record, after D_r was moved later and the slot end was made break-before-make (note "Second integrator: hold of y2 at the end of the reset slot"), falls 1.02 dB under the model, within the 3 dB of the sine_model_gap row. The record was not repeated on the circuit between the rework and that mend, so which of the changes closed the gap is not measured, but they are the ones that act on both suspects.

The record costs 85 CPU minutes on the machine of the sixth attempt, against about 48 for a dc run under the same load, so in signoff run it would set the length of CI. It runs as make sine, and sine_sndr and sine_model_gap stay in signoff/pending with that reason (doc/failures/whole-circuit-cost.md).
