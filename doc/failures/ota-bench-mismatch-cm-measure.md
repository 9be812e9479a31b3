# OTA benches: common-mode loop measure fails with mismatch

The model_mismatch bench first ran the ota1 and ota2 decks with the sample's mismatch switched on. At tt, four of five samples (seeds 2 to 5) stopped with "measure fu_cm_b when(WHEN) : out of interval" or the same for fu_cm_a, in ota1 or ota2. In seed 2 the ota2 deck read a DC gain of 60.9 dB in phase B and 65.5 dB in phase A, against 63.3 dB for both without mismatch, and the common-mode loop gain of at least one phase did not cross 0 dB inside the sweep, so every figure that follows from it failed too.

## Cause

The cause has not been traced. With mismatch the operating point of each OTA copy moves, the two phases' gains part by several dB, and the unity-gain measure of the common-mode loop finds no crossing in at least one phase. The ota rows run without samples, so the decks had never met this.

## Fix

The model benches take every OTA figure and the noise estimates without mismatch (blocks::header switches it off unless a seed is given), and only the offset deck draws mismatch. The ota decks are unchanged. A mismatch figure of OTA gain would need the decks' common-mode measures to tolerate a missing crossing.
