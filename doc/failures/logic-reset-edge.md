# Verilated reset missed at time zero

In the first d_cosim run the code registers came up at zero instead of mid-scale, and no clear followed reset. The Verilated model starts with rst_n already low, so it sees no falling edge, and the asynchronous reset branch never runs. The reset is taken at the first lclk edge while rst_n is still low, so a bench must hold rst_n low across at least one lclk rising edge.

The whole-circuit harness released rst_n at 40 us, which relied on an lclk pulse during the supply ramp. At ss that pulse did not come: c2 of the clock generator rose at 6 us, before the bias had started, and stayed high until the falling clock edge at 46 us, so the first lclk edge came at 47 us, after rst_n had risen. The logic was never reset, clr never rose, valid rose after the first 24 codes, and the dc run at ss and -0.2 V failed when it looked for the end of the clear. The harness now holds rst_n low until 90 us, across the lclk edges that follow the clock edges at 46 and 78 us. Note that the circuit's own requirement is the same: rst_n must stay low across at least one clk edge after the supply is up.
