# Flow: hold repair stopped at the clock tree

The first run of the logic through the stock flow stopped at clock tree synthesis with RSZ-0060 (maximum buffer count reached) after inserting 134 hold buffers, with the worst hold slack still at -0.61 ns (flow bench, ff_n40C_1v95 repair corner).

## Cause

The constraint set a clock uncertainty of 1 ns for both setup and hold. For hold that asks every register-to-register path for 1 ns of extra delay, which the buffers could not give within the flow's limit. A 1 ns setup margin is free at a 31.25 us period, but a hold margin of that size is not a real requirement.

## Fix

flow/constraint.sdc now sets 1 ns for setup and 0.05 ns for hold, and the flow's HOLD_SLACK_MARGIN stays at 0.1 ns. The flow then found no hold violation at the clock tree, and the routed block reads 0.211 ns of hold slack at ff_n40C_1v95 with a 5 % derate (flow bench, routed netlist with OpenRCX parasitics).

A second fault was in the timing report. The flow's SPEF escapes the bus brackets of 44 of its 514 net names, the clock tree's among them, so reading it back left those nets without parasitics (STA-1650). scripts/flow_report.tcl therefore extracts the parasitics itself from the routed database.
