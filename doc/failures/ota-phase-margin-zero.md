# Hold-phase margin and the Miller zero

With plain Miller capacitors the hold-phase margin at ff was 64.3 degrees for ota1 and 62.1 degrees for ota2, because the right-half-plane zero at gm6/Cc sat only a few times above the crossover. A res_high_po resistor of about 200 kOhm in series with each Miller capacitor moves the zero into the left half plane. Because the reference makes gm6 inversely proportional to the same poly resistance, the correction tracks the corners, and the worst margin rose to 69 degrees.
