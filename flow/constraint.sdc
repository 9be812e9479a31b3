# lclk is din[16], two edges a path period of 62.5 us
create_clock -name lclk -period 31250 [get_ports {din[16]}]
set_clock_uncertainty -setup 1 [get_clocks lclk]
set_clock_uncertainty -hold 0.05 [get_clocks lclk]

# decisions settle before lclk rises, and the switch drivers sample well
# inside the half period
set_input_delay -clock lclk 3000 [get_ports {din[15] din[14] din[13] din[12] din[11] din[10] din[9] din[8] din[7] din[6] din[5] din[4] din[3] din[2] din[1] din[0]}]
set_output_delay -clock lclk 3000 [all_outputs]
set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 [all_inputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
