# integ1 layout: cost of the extraction in the whole circuit

The whole circuit still simulates the schematic of integ1. In a configuration of kind models a [[cell]] entry for integ1 with `layout = "build/layout/integ1.gds"` is all that signoff needs to simulate Magic's extraction in every bench that holds integ1. The extraction is capacitance only, because `parasitics = "c"` is the default (`"rc"` adds resistors). CI already runs `make layout` before signoff. The extraction holds 1,556 wiring capacitors (2,916 fF) on 88 nets for each integ1, and most nets couple to about 50 others across the routing channels.

The entry was tried on a scratch copy of signoff/cunning_pair.toml and was not added to the project configuration. On the extraction the loop bench costs 18 % more CPU than on the schematic, more than the 15 % set as the bound for this change, and the y1 steps carry an offset (see the note on the offset from the top-plate switch line).

## Loop bench

The loop bench at tt (3.4 ms, +0.3 V, `signoff sim CONFIG loop --corner tt`). The first two runs overlapped in time on a machine of 8 cores with a load near 8. The reduced run (below) ran under a load of 2 to 4 for most of its time, so its CPU minutes cannot be compared with the others.

| integ1 netlist | decisions | off Q(v) | farther than 0.1 LSB | y1 error | y2 error | time points per path period | CPU minutes |
|---|---|---|---|---|---|---|---|
| schematic | 71 | 3 (worst 0.015 LSB) | 0 | 0.49 mV | 0.66 mV rms | 241.4 | 35.28 |
| Magic extraction | 71 | 3 (worst 0.037 LSB) | 0 | 7.21 mV | 0.66 mV rms | 252.3 | 41.68 |
| reduced extraction, 618 capacitors (below) | 71 | 1 (0.324 LSB) | 1 | 234.83 mV | 0.65 mV rms | 248.6 | 26.2, lighter load |

Against the 33.8 CPU minutes and 240 time points of the schematic in the clean-clone run, the extraction costs 23 % more. On the extraction every loop row still holds at tt, but y1_error moves from 0.49 to 7.21 mV of its 10 mV. The 18 % would take a dc run at tt from about 100 to about 118 CPU minutes.

In the reduced run the odd decision at 2.421 ms was taken as code 4 (Q(v) is 4), and qo5 and qo6 then rose from 0 to 1.8 V within one solver step from 2.16 to 2.61 us after the clock edge, near the end of the even path's reset slot. The check reads code 6 at 5 us, while DAC1 used code 4 two decisions later, so that y1 step reads 234.83 mV (two DAC1 units and the offset). This is the late change of a held decision seen at ff and with the second starved stages (see the notes "Loop at ff: integrator steps off the loop equations" and "Whole-circuit runs cost more than CI allows"). The reduction changed the netlist and with it the time grid, and one run cannot tell whether the flip comes from the couplings moved to vss or from the grid. Leaving that step out, the mean y1 step error is +6.27 mV (even) and +6.33 mV (odd), as on the full extraction.

## Block benches

The settle bench of the project configuration (benches/settle.sp) holds integ1, and was run at tt on each netlist with `signoff sim CONFIG settle --corner tt`. The schematic figure is from the same scratch configuration with `--schematic`. The minutes are wall time of one ngspice process at 95 to 98 % of a core, under a machine load of 6 to 9.

| integ1 netlist | capacitors | error_pct | y1 apart before the step | cm_v | step_v | minutes |
|---|---|---|---|---|---|---|
| schematic | none | 0.00031 | -0.3 mV | 0.867 V | 0.6831 V | 5.4 |
| Magic extraction | 1,556 | 0.00042 | 58.5 mV | 0.824 V | 0.6867 V | 9.9 |
| couplings under 1 fF dropped | 388 | 0.00029 | 72.9 mV | 0.825 V | 0.6897 V | 6.9 |
| couplings under 1 fF moved to vss at both ends | 475 | 0.00017 | 73.3 mV | 0.825 V | 0.6897 V | 7.0 |
| as above, but every coupling of tp, tn, sp, sn, bsp and bsn kept | 618 | 0.00050 | 58.5 mV | 0.824 V | 0.6867 V | 8.3 |

The ota1 bench holds ota1 alone. ota1 is drawn inside integ1 and has no layout of its own, so that bench simulates the schematic in every configuration and was not run. The model bench also holds integ1 (its settling error) and was not run.

## Reducing the extraction

signoff offers no threshold for small coupling capacitors, and capacitance only is already its default. The only way to a smaller netlist is the [[cell]] key `extracted`, which names the project's own netlist. signoff accepts it where it matches the schematic and holds at least half of the capacitance that Magic finds, and all three reductions above passed that test. Each was written from the output of `signoff extract` by a short script outside the project.

Dropping the couplings under 1 fF (93 % of the capacitance stays), or moving them to vss, cuts the settle bench's extra time by about two thirds, but it moves the offset of y1 before the step from 58.5 to 73 mV. The small couplings of the top plates and OTA inputs thus partly cancel the large one that sets the offset. Keeping every coupling of tp, tn, sp, sn, bsp and bsn (top plates, OTA inputs and the bottom plates of Cs), and moving only the other couplings under 1 fF to vss, reproduces the offset, common mode and step of the full extraction in the settle bench (settling error 0.00050 against 0.00042 %) and the loop's mean y1 step error, with 618 capacitors in place of 1,556. Its saving was a third of the extra settle time (8.3 against 9.9 minutes), and a third of the extra time points in the loop (248.6 against 252.3 per path period). If the loop's extra CPU falls by the same third, the reduced netlist would cost about 12 % more than the schematic, which is an estimate, because its loop run did not share the load of the other two.

## Not done

The project configuration is unchanged. Before integ1 gets its layout key there, the pbt coupling must be balanced, and the cost must be measured again under equal load. If the reduction is used, it needs a make step after `make layout` that runs `signoff extract` and the reduction, with tests of its own, and the built netlist must not be committed.
