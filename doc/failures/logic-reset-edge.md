# Verilated reset missed at time zero

In the first d_cosim run the code registers came up at zero instead of mid-scale, and no clear followed reset. The Verilated model starts with rst_n already low, so it sees no falling edge, and the asynchronous reset branch never runs. The reset is taken at the first lclk edge while rst_n is still low, so a bench must hold rst_n low across at least one lclk rising edge.
