# stock OpenROAD flow for the logic on sky130hd; FLOW_ROOT is the project's root

export DESIGN_NAME = cunning_pair_logic
export DESIGN_NICKNAME = cunning_pair_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_ROOT)/rtl/logic_core.sv $(FLOW_ROOT)/rtl/cunning_pair_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_ROOT)/flow/constraint.sdc

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# repair at both ends of the supply range, with a hold margin for the fast end
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

export OR_SEED = 1
