# Chop glitch from large time steps

At ff with a maximum time step of 10 ns, chop_e dropped for a single time point just before D1 and came back, and chop_gap_ns read negative. The flop cannot do that with a steady clock, and the glitch goes away at a 2 ns maximum step, so it comes from the solver taking one step across the flop's feedback loop. The clkgen testbench uses a 2 ns maximum step. Whole-circuit runs with larger steps can show the same false chop glitches.
