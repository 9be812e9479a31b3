# Comparator: output glitch at the strobe

Both StrongARM outputs fall together for a few nanoseconds after the strobe before one of them recovers, and near the threshold both pass below the NAND switching point. The SR latch then pulls q and its complement high at once and q shows a short pulse before it settles to the right value. A bench that took the first rising edge of q as the transition read an offset of 17 mV. The latch was left as it is, because the logic samples the code at least 50 ns after the strobe, and the benches read q 0.5 us after each strobe.

The SR latch was later rebuilt for the solver (see the note on the loop at ff). Its outputs are now set and reset through two inverters from the StrongARM outputs, so the common fall of both outputs at the start of the strobe drives q and qb against each other toward mid-supply instead of both high, until one StrongARM output recovers. The logic still samples the code well after the strobe.
