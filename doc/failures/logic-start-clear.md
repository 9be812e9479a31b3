# Logic: clear after reset shorter than the common-mode start

At ss the OTAs' output common mode reaches 0.86 V of its settled 0.865 V only about 0.8 ms after the supply ramp, because the switched-capacitor common-mode loop moves its hold capacitors by a fraction of the error each period. The clear after reset lasted one path period (62.5 us), so the loop ran with its outputs 0.1 to 0.3 V low for about half a millisecond, and the dc run at ss and +0.2 V tripped an overload clear.

A longer clear alone would have tripped the overload count itself, because DAC2 kept the newest codes during a clear, so v settled into codes 7, 0, 7, 0. The logic now holds the code registers and both DAC selects at codes 4 and 3 through every clear, counts extreme codes only while valid is high, and clears for 32 lclk edges (1 ms) after reset and for two after an overload. The dc bench prints the common-mode step after the release (cm_step_mv); the clear itself still pulls the chopper integrator's common mode low (clear-cm-step).
