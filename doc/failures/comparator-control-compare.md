# Comparator testbench: comparison read as a redirection

In an ngspice control block, `let bit = value > 0.8` is read as a redirection of the output into a file named 0.8, so the comparison never took place and the flip count of the ramp was wrong. The testbenches now compare with gt, lt and ne inside .control.
