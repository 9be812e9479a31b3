# Chop toggled at both clock edges in the whole circuit

The chop of each chopper integrator came from a kit toggle flop (dfxbp_1) clocked by the D2 edge of the clock generator. In the whole modulator at typical, with ngspice stepping up to 2 us between edges, the flop also changed state on the falling edge of its clock, so every y2 was flipped once in its integration phase and once more in its hold phase. y2 then ran to +-1.7 V, the codes stuck at 0 and 7, and the overload clear fired every half millisecond. The clock generator's own bench, at a 2 ns maximum step, never showed it.

The chops are now registers of the logic, which already takes each new code on lclk at D2 and knows which path has just decided, and each chopper integrator makes its own non-overlapping pair of chop phases from that one signal with a cross-coupled NOR pair, so that its feedback capacitors are never on both sides at once.
