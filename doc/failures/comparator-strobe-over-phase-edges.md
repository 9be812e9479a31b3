# Comparator: strobe held across the phase edges

The strobe ran from the clk edge to D_r (about 2.6 us), so the phase edges at D1 to D3 reached comparators whose decision was held only by the regenerative pair of the StrongARM with its tail on. In short clocked runs latched comparators flipped against their inputs in a single solver step at those edges, in opposite directions, which cannot be told apart from a wrong decision in the codes.

The strobe now ends at a starved delay of its own (ds, about 160 ns at tt), about 170 ns before the first top-plate edge, and the static SR latch holds the decision from then until the next strobe. A first attempt that ended the strobe at D1 itself left it falling 0.6 ns after the top-plate edges, because the strobe line carries seven StrongARM tails, so a separate delay was needed. The clkgen bench prints strobe_lead_ns at every corner.
