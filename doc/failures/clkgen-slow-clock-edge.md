# Chopper flop toggling twice

The odd path's chopper flop toggled on the falling edge of its clock as well as on the rising one. Its clock came from the first inverter after the second starved stage, whose edge still took several nanoseconds, and a kit flop with its D tied to Q_N races through both latches on so slow an edge. Each delay now takes both polarities from inverters that follow the sharp output.
