# Clock generator dominated the whole-circuit run time

The first clock generator followed each current-starved ramp with a second starved stage and three inverters, and staggered the end of the reset slot over three starved delays 80 ns apart. In the whole modulator at typical it took 3.5 times the Newton iterations of the rest of the circuit: 0.15 ms of simulated time cost 19,336 iterations with it and 7,069 with the phases from bench sources, so a 256-code run would have taken over an hour. The slow second-stage nodes passed the inverter thresholds over tens of nanoseconds and made ngspice reject about a third of its time points.

Each ramp now drives a six-transistor Schmitt trigger, whose positive feedback makes every delayed edge one sharp flip, the bias rails are decoupled by 0.5 pF, and the reset slot ends with one starved delay and a gate-delay stagger (top plates, then bottom plates, then evaluation). The same 0.15 ms now costs 15,165 iterations, about the same accepted time points as with ideal phases.
