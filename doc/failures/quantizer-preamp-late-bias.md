# Quantizer: preamplifier biased after its input had floated

In the first whole-circuit runs about four decisions in ten differed by one code from Q(v), some with v more than 0.1 V from the nearest threshold, and the loop overloaded at -3 dBFS. The preamplifier tail was switched on by evl, after the top plates of the summing capacitors had been released. The pair then drew its channel charge from the floating summing nodes, whose common mode fell from 0.79 V to 0.61 to 0.71 V, and the charge it took depended on the node voltage, so the five loop terms reached the comparator with weights 7 to 9 % apart.

The clock generator now has its own enables, pre_e and pre_o, equal to the other path's top-plate phase. Each path's preamplifiers are biased from D3 after the opposite clk edge, about 2 us before the top plates are released at D_r, until D1 after their own strobe, so the channel charge comes from vcmq and the summing node sees only the linear gate capacitance. The bias time per period is unchanged (about half the period). The clkgen bench prints the lead as pre_lead_us and the hold after the strobe as pre_hold_ns.
