# cunning-pair

cunning-pair is the biopotential ADC of a wearable patch chip: a two-path, third-order switched-capacitor delta-sigma modulator in SKY130 on the 1.8 V devices, for one ECG or EEG channel at 63 dB SNDR over 1 kHz from under 20 µW. Its noise transfer function (1 - z^-1)^3 (1 + z^-1) is split by polyphase decomposition into an even and an odd path joined by cross-coupling branches, after "A 10-MHz Bandwidth Two-Path Third-Order ΣΔ Modulator With Cross-Coupling Branches" (Feng et al., Sections II to IV). Each path runs at 16 kHz from the bench clock, so the interleaved output is 32 kS/s and the oversampling ratio is 16 over 1 kHz. Full scale is ±0.8 V differential from references of 1.3 V and 0.5 V.

```
            +---------------------- even path (clk high: phase A) ----------------------+
 vin ---+-->| integ1: ota1, Cs, DAC1 (8 DWA units + 1 fixed) --> integ2: ota2, chopped Cf |--+--> q_e[6:0]
        |   |        \____________ quantizer: 7 comparators, 3 summing caps each ____/   |  |
        |   +----------------------------------------------------------------------------+  |
        |               ^ y2 and DAC2 of the odd path            y2 and DAC2 of the even path v
        |   +---------------------- odd path (clk low: phase A) -----------------------+  |
        +-->| integ1 --> integ2 --> quantizer                                            |--+--> q_o[6:0]
            +----------------------------------------------------------------------------+
  ladder: thresholds, vcm, vcmi, DAC2 of both paths       bias: beta multiplier, start-up
  clkgen: phases, strobes, lclk                           logic: DWA, code registers, chops,
                                                                 overload clear, code/path/valid
```

## Results

The figures below come from `signoff sim` runs of single benches made on the schematics while the circuit was repaired (no layout is extracted yet), and each names its bench and corner. The clean-clone run of `.ci/run` that checks them is described under Verification. The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C) and ff (1.98 V, 70 C, low R and C).

| row | limit | figure, schematic | run | status |
|---|---|---|---|---|
| ota1_gain, ota2_gain | at least 60 dB | 62.87 dB, 62.87 dB | ota1 and ota2 benches, ss | met |
| ota1_pm, ota2_pm | at least 60 deg, lower phase | 73.3 deg, 68.7 deg | ota1 and ota2 benches, ff | met |
| ota1_cm_pm, ota2_cm_pm | at least 45 deg | 103.0 deg | ota2 bench, ff | met |
| settling | at most 0.05 % | 0.0032 % (0.00038 % at tt, 0.00033 % at ff) | settle bench, ss | met |
| power | at most 20 uW | 13.08 uW | power bench, tt | met |
| sine_sndr | at least 60 dB | no value: the record at tt was stopped by its 105-minute limit, after more than 90 CPU minutes, before its end | sine bench, tt | pending: not run in CI |
| dc_error | at most 8 mV | 4.46 mV at -0.2 V and 3.57 mV at +0.2 V at ff; tt and ss not measured yet (see Verification) | dc bench, clean-clone run | met at ff |
| chop_gap (project) | positive | 29.6 ns | clkgen bench, tt | met |
| strobe_lead (project) | at least 20 ns | 147.5 ns | clkgen bench, ff | met |
| pre_lead (project) | at least 0.5 us | 1.77 us | clkgen bench, ff | met |
| pre_hold (project) | at least 20 ns | 147.4 ns | clkgen bench, ff | met |
| quantizer_codes, quantizer_transitions (project) | 8 codes, at most 0.1 LSB | 8, 0.072 LSB | quantizer bench (static ramp of v), tt | met |
| comparator_offset (project) | sigma at most 2 mV at the comparator input | 1.37 mV over 20 samples | comparator bench, tt | met |
| model_sndr, agreement, logic_bench, logic_reset, flow rows | | not built | | pending |

The power at typical splits into 3.44 uA for both quantizers, 1.28 uA for both first integrators, 1.28 uA for both chopper integrators, 0.43 uA for the bias, 0.31 uA for the clock generator and 0.92 uW from the references.

The static quantizer bench does not see the loop's own slots, and a clocked quantizer testbench that no row reads yet (quantizer_clocked) still finds wrong decisions, up to 0.99 LSB from a threshold at tt (doc/failures/quantizer-clocked-decisions.md). Referred to v through the summing capacitors, the comparator offset is sigma 9.7 mV over 20 samples against the plan's 6 mV (comparator_summing, doc/failures/comparator-offset-at-v.md).

The loop now decides as its equations say. In the loop bench at tt and +0.3 V, 1 of 74 decisions after the clear differs from Q(v), with v 0.008 LSB from its threshold (no decision is wrong by more than 0.1 LSB), where the first circuit had 32 of 90 wrong. The repairs are described in doc/failures: the preamplifiers are biased before the summing capacitors are released (quantizer-preamp-late-bias), the strobe ends well before the phase edges (comparator-strobe-over-phase-edges), and the latch and the solver settings keep held decisions from flipping (comparator-latch-flip-solver).

### Solver settings and simulation cost

Every whole-circuit run uses Gear integration at reltol 3e-3 with device bypass, KLU and xtrtol 7 (benches/harness.inc). Trapezoidal integration made comparator latches flip in single time steps, and reltol 1e-2 put 10 of 74 decisions off Q(v) (7 by more than 0.1 LSB) in the loop bench against 1 of 74 at 3e-3. `make solver` runs the loop bench at these settings and at a tight reference (Gear, reltol 1e-4, no bypass, trtol 1, 0.5 us step); the reference run was started but not run to completion in this work, so the comparison that the settings must pass is still open.

| quantity | figure | run |
|---|---|---|
| MOSFETs in the whole circuit | 1,305 | counted from the netlists |
| timepoints per path period | 234 | loop bench, tt |
| loop bench, 3.4 ms | 22.1 CPU minutes | loop bench, tt |
| dc bench, 10 ms, 256 codes from valid | about 57 CPU minutes at ff, more than 66 at tt and ss | dc bench, clean-clone run |
| sine record, 18.2 ms, 512 codes from valid | over 90 CPU minutes (stopped by its time limit before its end) | sine bench, tt |
| power bench, 1.5 ms | 10.0 CPU minutes | power bench, tt |

A whole-circuit run costs about 6.5 minutes of one core per simulated millisecond, so a 256-code run misses the 25-minute budget and the 512-code record the 75-minute one. CPU time is taken from bash's `times` around ngspice, because ngspice 45's own rusage prints no CPU time. The sine record therefore does not run in `signoff run`, and sine_sndr stands in signoff/pending.

### Verification

One clean-clone run of `.ci/run` (empty HOME, a copy of the shared folder beside it) was made on commit a2fd3dd while other simulations shared the machine. Every row outside the dc bench was measured there and met its limit at every corner it runs at: OTA gain at least 62.87 dB (ss), phase margin at least 68.7 deg (ota2, ff), common-mode margin at least 103.0 deg, settling 0.0032 % (ss), start-up 9.70 us (ss), power 13.08 uW, the static quantizer (8 codes, 0.072 LSB), comparator offset sigma 1.37 mV over 20 samples, chop_gap at least 29.6 ns, strobe_lead at least 147.5 ns, pre_lead at least 1.77 us and pre_hold at least 147.4 ns. The run does not sign this state off, because it found two faults in the dc bench, which were mended afterwards without a second run:
- The dc bench probed the first integrator's output under a node name that the netlist does not have, so every dc run ended in an ngspice error after its simulation. The codes that the ff runs wrote give the dc_error figures above. The bench now probes the path's y1 nets.
- The dc runs at tt and ss were stopped by the bench's 75-minute limit before their end, because the machine was loaded. The limit is now 150 minutes.

The same run's ff dc runs showed that the clear pulls the chopper integrator's common mode about 90 mV low (doc/failures/clear-cm-step.md), so the planned row on the common mode at the release of the clear is not in the configuration yet. The loaded run took 95 minutes of wall time on 8 cores and ended SIGNOFF FAIL with exit 1: 16 of 26 spec items passed, and the others were the dc rows and the rows that stand pending. Its tests passed (33 passed, 0 failed). A run with the mended dc bench has not been timed yet.

## Use

The first command builds the netlists and the logic library and runs the whole modulator at typical with a -3 dBFS sine, printing its SNDR; it takes about two hours of one core. The second runs the tests of the measurement scripts.

```
make sine
make test
```

The project needs `signoff`, the sign-off command installed on the machine, and is judged by it alone: `signoff run signoff/cunning_pair.toml` runs every bench of the configuration at every corner against the locked limits in `signoff/cunning_pair.limits.toml`. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. The project also needs ngspice 45 with XSPICE and d_cosim, Verilator, xschem, Tcl 8.6 and the sky130A PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages that it calls, builds everything from source, runs the sign-off, prints the pending list and runs the tests.

## Design

| block | kind | contents |
|---|---|---|
| bias | xschem | weak-inversion beta multiplier on res_high_po with start-up, seven 100 nA NMOS mirror outputs |
| ota1, ota2 | xschem | two-stage Miller fully differential OTA, PMOS lvt input pair at 0.671 V, switched-capacitor CMFB, MIM Miller capacitors with nulling resistors |
| integ1 | xschem | ota1, Cs of seven 57 fF units per side, DAC1 of eight DWA units and one fixed unit, Ci 0.8 pF, gated references shared by the units, clear switch |
| dacunit | xschem | one DAC1 unit on both sides with its bottom-plate switches |
| integ2 | xschem | ota2, C1 (y1 - DAC2 of the other path), C2 (2 y2 of the other path by side swap), a pair of feedback capacitors that change sides at each integration, local non-overlapping chop phases, clear switch |
| comparator | xschem | NMOS preamplifier (about 23 dB, biased from D3 after the opposite clk edge until D1 after its strobe), StrongARM latch, SR latch with long feedback devices and a MIM unit on each output |
| qslice | xschem | one comparator with its own A, B and C summing capacitors per side, the B capacitors' switches and the top-plate reset |
| quantizer | xschem | seven slices, the shared bottom-plate switches of A and C, and the preamplifier bias |
| ladder | xschem | 14 res_high_po segments, taps 1 to 13, two 8:1 DAC2 multiplexers |
| clkgen | xschem | kit standard cells, current-starved delays into Schmitt triggers: D1 to D3, D_r, and the strobe width |
| path, cunning_pair | SPICE | one path, and the top with both paths, ladder, bias, clock generator and logic |
| logic | SystemVerilog, SPICE wrapper | DWA, code registers, chops, overload clear, output stream, in ngspice through d_cosim and Verilator |

The even path samples in clk high (its phase A) and decides at the rising edge. After each clk edge the comparators of the path whose phase B ends decide on its strobe, which lasts about 160 ns and ends about 170 ns before D1, so the SR latches hold every decision before anything else moves. Each path's preamplifiers are biased from D3 after the opposite clk edge, about 2 µs before their summing capacitors are released, until D1 after their strobe. At D1 (about 0.35 µs) the top-plate switches of both paths open, at D2 the bottom plates open and lclk rises, so the logic takes the new code, updates DWA and DAC2 and toggles the chop of the path entering phase A, and at D3 the new phases close. At D_r (about 2.5 µs) the summing capacitors of the path entering phase B leave their reset slot, in the order top plates, bottom plates, evaluation.

DAC1 takes the code two decisions old, and its DWA pointer advances by that same code. DAC2 takes the newest code. The logic clears both integrators for 32 lclk edges (1 ms, until the OTAs' common-mode loops have settled) after reset and for one path period after eight extreme codes in a row of both paths. Through every clear the code registers and both DAC selects hold codes 4 (even) and 3 (odd), the overload count runs only while valid is high, and valid rises 24 codes after the clear.

## Repository

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics, with symbols for the cells that others instantiate |
| spice | the path and the top, and the logic wrapper with its bridges and drivers |
| rtl | the logic in SystemVerilog |
| benches | ngspice decks, one per block bench, and harness.inc, the whole-circuit harness that the dc, sine, power and loop benches share |
| scripts | the whole-circuit benches and their measurement scripts in Tcl (code stream, mean, window-weighted sine fit, in-band SNDR, decisions against Q(v)) |
| signoff | the configuration, the locked limits and the pending list |
| tests | tests of the measurement scripts, with their inputs in tests/cases |
| doc | design review and design failures |
