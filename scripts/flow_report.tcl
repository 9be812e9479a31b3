# worst setup and hold slack of the routed logic at one corner, one corner
# loaded at a time; run by openroad after the flow. The parasitics are
# extracted here, because the flow's SPEF escapes bus brackets that the
# database does not, and 44 of its 514 nets, the clock tree's among them, were
# then left without parasitics.

read_liberty $::env(FLOW_LIB)
read_db [file join $::env(FLOW_RESULTS) 6_final.odb]
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
