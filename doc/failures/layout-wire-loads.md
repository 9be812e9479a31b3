# integ1 layout: estimated wire loads in the schematics

The first LVS of integ1 failed at once because the schematics of integ1, ota1 and dacunit held 30 ideal capacitors (cw1 to cw14 of integ1 and ota1, cw1 and cw2 of every DAC1 unit) that stood for the wiring before it was drawn. An ideal element has no drawn device to match. The capacitors and their notes have been removed from the three schematics, so the schematic netlists hold only kit devices and the extracted netlist brings the real wiring capacitance.

The schematic benches that use ota1 or integ1 (ota1, settle, and every whole-circuit run while it still simulates the schematic of integ1) now run without those 2 to 10 fF loads, while the figures of those benches in the README were measured with them. The ota1 bench on the schematic without them reads 62.87 dB of gain at ss (unchanged), and at ff 73.7 deg of phase margin and 105.5 deg of common-mode phase margin, against 73.3 and 103.0 deg with them.
