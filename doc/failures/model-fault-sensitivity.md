# Model fault: single slips that the model did not carry

One planted circuit fault must move model_sndr below its limit of 63 dB while the model bench still prints a figure at every corner. A bench that ends in an error counts as no catch, so the slip must leave each block deck measurable. The slips below were tried on copies of the project and none of them qualified.

| slip | figure | run |
|---|---|---|
| one StrongARM input device at half width | model_sndr 67.56 dB at tt | model bench, tt |
| preamplifier's cross-coupled load units drawn as diodes | the model overloaded and the bench ended in an error | model bench, tt |
| ota1's cross-coupled load units drawn as diodes | ota1 gain 41.0 dB, output noise 335 uV | ota1 deck, tt |
| ota1's Miller capacitors at 4.5 um (3.2 um) | output noise 826 uV (998 uV) against 360 uV, phase margin 25.2 deg (16.3 deg) | ota1 deck, tt |
| ota2's cross-coupled load units drawn as diodes | ota2 gain 41.0 dB | ota2 deck, tt |
| ota2's output current sources (M8, M9) at 0.15 um | ota2 gain 42.8 dB | ota2 deck, tt |
| ota2's output current sources drawn as diodes | ota2 gain 23.6 dB at tt and 24.1 dB at ff, and at ss no common-mode crossing, so no gain is printed | ota2 deck, three corners |
| ota2's bias diode (MB) at 0.15 um | ota2 gain 28.1 dB at tt and 12.5 dB at ff, and at ss no common-mode crossing | ota2 deck, three corners |
| ota2's M8 alone drawn as a diode | ota2 gain 34.6 dB | ota2 deck, tt |

The decks were run by `signoff sim` on the patched copies, with the noise analysis of the model bench added to the ota decks. The last row comes from a sweep of the ota2 deck at tt, run by ngspice on an edited netlist, over single changes of one terminal of a core device to another net and over W or L changes of one device or symmetric pair. The other changes in it that left less than 36 dB each broke the bias or one half of the OTA, or moved the outputs far from 0.9 V, and were not followed up at ss or ff.

## Cause

The model hardly sees the gain of ota1. With model/parameters_tt.txt and the gains alone changed (model runs at -3 dBFS, 16,384 codes), the SNDR reads 68.2 dB with ota1 at 40 dB, 66.7 dB at 15 dB and 63.8 dB at 10 dB. The same runs with ota2 changed read 66.8 dB at 40 dB, 64.1 dB at 36 dB, 62.3 dB at 34 dB and 57.9 dB at 30 dB. The y1 noise estimate matters more than ota1's gain (62.3 dB at 0.6 mV against 0.19 mV typical), but no slip of ota1 that was tried raised it that far. Why the loop is so much less sensitive to the first integrator's leak has not been analysed.

Every single slip of ota2 that was followed up either left at least 34.6 dB of gain, too close to the limit to hold (the model reads 62.3 dB at 34 dB and 64.1 dB at 36 dB), or left the deck's common-mode loop without a crossing at ss, where the model bench would end in an error.

## Fix

The planted fault (tests/faults/ota2_diode_loads_short_drivers.patch) combines two slips in ota2: the cross-coupled load units drawn as diodes, and the output devices M6 and M7 at the 0.15 um minimum length (49.4 dB of gain alone). The ota2 deck then reads 27.1 dB at tt, 27.3 dB at ss and 25.8 dB at ff, with a common-mode margin of 110.6, 107.2 and 113.5 deg, and the model bench on the patched copy reads model_sndr of 55.28 dB at tt, 54.92 dB at ss and 53.81 dB at ff (`signoff sim`, one run a corner), against 67.99 dB at tt on the clean project in the same kind of run. The fault check itself (`signoff run --only faults`) was not run, because it repeats the model bench at every corner.
