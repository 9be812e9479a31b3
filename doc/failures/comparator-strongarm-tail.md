# Comparator: StrongARM decided wrongly at large time steps

With a plain 2 um tail switch the StrongARM discharged its internal nodes and regenerated within two or three nanoseconds of the strobe edge. In ngspice at the bench time step (0.5 us maximum, gear, reltol 1e-3) some decisions came out wrong even with 170 mV at the latch input, and the count of wrong decisions changed with the time step and with the mismatch draw. The solver took the regeneration in one or two steps and settled on either latch state. The tail is now a 1 um switch in series with an nfet mirrored from vbn (about 1 uA), so the discharge and regeneration take tens of nanoseconds and the 400-decision ramp gives one clean transition at every corner.
