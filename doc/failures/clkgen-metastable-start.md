# Chopper flops stuck at mid-supply

With the supply on from time zero, the operating point left both chopper flops balanced at mid-supply. They then toggled at odd times or not at all, and the block drew 8.5 uA instead of about 0.4 uA. The testbench now ramps the supply over 5 us before the first clock edge, and whole-circuit runs must do the same.
