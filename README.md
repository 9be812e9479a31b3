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

The figures below come from `signoff sim` runs of single benches on the schematics (no layout is extracted yet), and each names its bench and corner. The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C) and ff (1.98 V, 70 C, low R and C). Where a row runs at several corners the worst figure is given. The clean-clone run of `.ci/run` is described under Verification.

| row | limit | figure, schematic | run | status |
|---|---|---|---|---|
| ota1_gain, ota2_gain | at least 60 dB | 62.87 dB, 62.87 dB | ota1 and ota2 benches, ss | met |
| ota1_pm, ota2_pm | at least 60 deg, lower phase | 73.3 deg, 68.7 deg | ota1 and ota2 benches, ff | met |
| ota1_cm_pm, ota2_cm_pm | at least 45 deg | 103.0 deg, 101.7 deg | ota1 and ota2 benches, ff | met |
| settling | at most 0.05 % | 0.0032 % | settle bench, ss | met |
| power | at most 20 uW | 13.13 uW | power bench, tt, clean-clone run | met |
| sine_sndr | at least 60 dB | 73.3 dB, 154.1 CPU minutes (commit 0920480) | sine_record bench, tt | pending: met outside CI, too long for it |
| dc_error | at most 8 mV | 0.89 mV at tt, 0.0 mV at ss; no value at ff, where the loop fails | dc bench, clean-clone run | pending |
| integ2_gain_error, integ2_leak (project) | at most 0.5 % | 0.304 %, 0.243 % | integ2 bench, ss | met |
| integ2_hold (project) | at most 1 mV | 0.717 mV | integ2 bench, tt | met |
| loop_y1_error, loop_y2_error (project) | at most 10 mV, at most 30 mV rms | 0.52 mV, 0.64 mV (commit da41360) | loop bench, tt | met |
| loop_wrong_far (project) | 0 | 0 (commit da41360) | loop bench, tt | met |
| chop_gap (project) | positive | 211.7 ns | clkgen bench, ff | met |
| chop_lead (project) | at least 100 ns | 213.1 ns | clkgen bench, ff | met |
| strobe_lead (project) | at least 20 ns | 147.7 ns | clkgen bench, ff | met |
| pre_lead (project) | at least 0.5 us | 1.52 us | clkgen bench, ff | met |
| pre_hold (project) | at least 20 ns | 147.6 ns | clkgen bench, ff | met |
| quantizer_codes, quantizer_transitions (project) | 8 codes, at most 0.1 LSB | 8, 0.064 LSB (commit da41360) | quantizer bench (static ramp of v), tt and ss | met |
| comparator_offset (project) | sigma at most 6 mV at v, 20 samples | 2.07 mV over seeds 1 and 2 only (commit da41360) | comparator_summing bench, tt | 20-sample run outstanding |
| preamp_hysteresis (project) | at most 1 mV, 20 samples | 0.0001 mV, gain 6.57 to 9.64 (commit da41360) | preamp bench, tt | met |
| logic_bench | 0 failed checks | 0 over 4,000 lclk edges with 41 overload clears | logic bench (Icarus, RTL) | met |
| logic_reset | 0 unknown outputs | 0 over 410 checks | logic bench (Icarus, RTL) | met |
| flow_violations | 0 | 0 | flow bench (stock OpenROAD flow, sky130hd) | met |
| flow_setup, flow_hold | at least 0 ns | 28,237.9 ns, 0.211 ns | flow bench, worst of ss_n40C_1v60 and ff_n40C_1v95 with 5 % derate | met |
| model_sndr | at least 63 dB | 67.05 dB (67.77 at tt, 68.76 at ss), model | model bench, ff, lowest of three draws | met |
| agreement | at most 8 mV | none | the model's DC procedure exists, the dc bench does not call it yet | pending |

The model bench simulates the OTA gains, the settle case, kT/C and OTA noise by .noise, and three fixed-seed draws of comparator offsets, DAC1 units and ladder segments at the corner, then runs the real-number model (doc/model.md) over 16,384 codes. It costs 11.8 to 14.3 CPU minutes a corner on a shared machine. Without noise the same draws read 71.35 dB at least, so the noise estimates set the figure. The model stays below an overload clear up to -2.5 dBFS (doc/model-sweep.txt). The model_mismatch bench prints SFDR at -6 dBFS for the stretch row model_sfdr, which reads 76.26 to 78.72 dBc over five samples at tt against 80.

The loop bench compares every decision with Q(v) and every integrator step with the loop equations, y1[n] - y1[n-1] = 0.5 (vin - L(c[n-2])) and y2[n] = v[n-1], from the circuit's own nodes. At tt the steps now follow the equations within 0.46 mV (y1) and 0.76 mV rms (y2), and a fit of the chopper integrator gives a gain of 0.996 and a feedback weight of 0.998. Two repairs of this work brought that about. The clock generator's D2 and D3 now come about 200 ns apart, so the chop always lands before the second integrator integrates (doc/failures/integ2-chop-after-integration-start.md), and the chopper integrator takes its feedback charge at D1, before the quantizer's own A units kick y2, and gets its 2 y2x from two C2 units whose bottom plates are shorted together rather than swapped (doc/failures/integ2-transfer-error.md). Before the first repair, 15 of 35 y2 steps of the even path were off by up to 0.42 V, which made the dc runs overload.

Three items stay open. One decision in 71 at tt is off Q(v) by 0.32 LSB. At ff the loop leaves its range and the dc run overloads. The sine record at tt, made after both repairs, reads 73.3 dB against 60 (48.05 dB before the second repair), but at 154 CPU minutes it does not fit a CI run (doc/failures/sine-sndr-tt.md).

Diagnostic runs of the whole circuit at ff found two mechanisms (doc/failures/loop-ff-step-errors.md). Regenerated StrongARMs jump to their other state within one solver step while the strobe is still high and their inputs are steady, and in one step DAC1 took the newest code instead of the one two decisions old. A StrongARM node holds a few femtocoulombs, less than ngspice's default charge tolerance of 10 fC, so the truncation-error test does not see it jump. With chgtol 1e-16 the loop bench at tt has no decision farther than 0.1 LSB from Q(v), at about twice the time points (528 against 251 per path period, 37.7 against 23.1 CPU minutes on a shared machine), and at ff it still fails. The quantizer_clocked testbench at ff reads 25 of 58 codes off Q(v), 15 of them farther than 0.1 LSB.

The static quantizer bench does not see the loop's own slots, and the clocked quantizer testbench, which no row reads yet, finds wrong decisions at every corner (doc/failures/quantizer-clocked-decisions.md). Referred to v through the summing capacitors, the first-cut comparator offset is sigma 9.7 mV over 20 samples against the plan's 6 mV (comparator_summing, doc/failures/comparator-offset-at-v.md). A repaired comparator stands on the branch h1-comparator and is not merged yet. It stores the preamplifier offset in the reset slot, has unit preamplifier loads with a fixed positive-feedback ratio of 2/3, a 100 nA tail and 3 by 3 um MIM capacitors on the StrongARM outputs, which make the truncation-error test see the latch. On that branch the static quantizer rows are met at tt, ss and ff (worst transition 0.064 LSB), and the loop bench at tt reads no decision off Q(v), with y1 and y2 steps within 0.52 mV and 0.64 mV rms (30.7 CPU minutes). Its offset row through the summing capacitors has been run on two of its 20 samples (2.07 mV), and a 20-sample run costs about 190 CPU minutes, which is why it was not merged ahead of the clean-clone run described below.

The logic bench runs in Icarus on the RTL. Its self-checking testbench drives the logic core with random decisions from a fixed seed and bursts of extreme codes that begin anywhere in the settle time, and checks after every lclk edge that each DAC1 selection is contiguous modulo 8 and is the DWA run of the code two decisions old, that DAC2 takes the newest code, that a clear holds the code registers and selects at 4 (even) and 3 (odd), that an overload clear starts exactly at the eighth extreme decision in a row counted while valid is high, and that the first 24 codes after a clear are not valid. The real-number model (doc/model.md) instantiates the same logic core, and its overload test requires valid to return after an overload and the codes after the clear to equal those of a fresh start. Six slips of logic_core.sv, each applied to a copy (DAC1 from the newest code, DAC2 from the older code, DAC2 not held in a clear, the overload count not gated by valid, valid one code early, the odd pointer advanced by the newest code), each failed it. The reset test holds rst_n low with unknown comparator inputs and checks every output bit of the top module for x or z before and after the release.

The first of the four planted faults is in the logic (tests/faults/dac1_newest_code.patch): applied to a copy, it makes the even DAC1 take the newest code, and `make logic-check`, the logic bench run as a test of its own, then fails with 1,555 failed checks. It is a command fault, because a fault that names a specification row makes signoff run the whole specification on a clean copy and on the faulty one, dc and loop runs included, which a CI run can't hold. A trial of that form was stopped after it had started the dc runs of the clean copy.

The flow bench takes rtl/ through the stock OpenROAD flow on sky130hd (flow/config.mk, with the slang front end), repairs timing at ss_n40C_1v60 and ff_n40C_1v95 with a hold margin of 0.1 ns, and then times the routed block one corner at a time with parasitics extracted by OpenRCX and a 5 % derate (flow/constraint.sdc, scripts/flow_report.tcl). The constraint uses lclk's own period of 31.25 us, so setup slack is large. A first trial with a clock uncertainty of 1 ns for hold as well as setup stopped at the clock tree, where hold repair ran out of buffers. The routed block has 432 cells in 4,018 um2 before fill, and the flow's power report, at its default switching activity and the slow corner, gives 0.35 uW. That figure is the logic's own estimate and is stated apart from the power row, which counts the kit inverters that drive the switches but not the logic core, since the core runs in ngspice as a Verilator model.

### Solver settings and simulation cost

Every whole-circuit run uses Gear integration at reltol 3e-3 with device bypass, KLU and xtrtol 7 (benches/harness.inc). Trapezoidal integration made comparator latches flip in single time steps, and reltol 5e-3, reltol 1e-2 and xtrtol 20 each put decisions off Q(v) by more than 0.1 LSB (doc/failures/whole-circuit-cost.md). `make solver` runs the loop bench at these settings and at a tight reference (Gear, reltol 1e-4, no bypass, trtol 1, 0.5 us step); the reference run has not been run to completion, so the comparison that the settings must pass is still open. A search of the cost found no setting or circuit change that cuts the CPU time per simulated millisecond by 40 % without putting decisions off Q(v) (doc/failures/whole-circuit-cost.md). About 12.6 Newton iterations are spent per time point, and each of the six events of a half period (the clock edge, D_s, D1, D2, D3 and D_r) costs 210 to 350 iterations.

| quantity | figure | run |
|---|---|---|
| MOSFETs in the whole circuit | 1,305 before the integ2 feedback break | counted from the netlists |
| timepoints per path period | 251 | loop bench, tt |
| loop bench, 3.4 ms | 23.1 CPU minutes at tt, 18.5 at ff | loop bench |
| dc bench, 10 ms, 256 codes from valid | 69.0 CPU minutes at tt (commit 88f4b51) | dc bench, tt |
| sine record, 18.2 ms, 512 codes from valid | 154.1 CPU minutes on a shared machine (commit 0920480) | sine_record bench, tt |
| power bench, 1.5 ms | 10.0 CPU minutes | power bench, tt |

A whole-circuit run costs about 6.5 minutes of one core per simulated millisecond, so a 256-code run misses the 25-minute budget and the 512-code record the 75-minute one. CPU time is taken from bash's `times` around ngspice, because ngspice 45's own rusage prints no CPU time. The sine record therefore does not run in `signoff run`, and sine_sndr stands in signoff/pending.

### Verification

One clean-clone run of `.ci/run` (empty HOME, a copy of the shared folder beside it) was made on commit 7aea243, on a machine of 8 cores that other runs shared for its first minutes. It ended SIGNOFF OPEN with exit 0: 22 of 32 spec items passed, and every other item stands in signoff/pending. Its dc runs gave dc_error 0.89 mV (-0.2 V) and 0.0 mV (+0.2 V) at tt and 0.0 mV at both levels at ss, at 90 to 95 CPU minutes each, and valid fell at ff at both levels. Power read 13.13 uW, the two offset samples -4.46 mV, and the loop rows at tt as in the Results table. The tests passed (42 passed, 0 failed). The run took 7,293 s (122 minutes) of wall time, over the 100-minute aim.

The commits after 7aea243 add the logic bench, the flow bench, the planted logic fault, the tcltest runner with the tcllib fit, the datasheet and documentation, and change no circuit or whole-circuit bench. They have not been through a clean-clone run. Their parts were run singly: `signoff sim` of the logic and flow benches (all five rows met), `signoff run --only faults` (the fault caught), and `make test` (52 passed, 0 failed).

## Use

The first command builds the netlists and the logic library and runs the whole modulator at typical with a -3 dBFS sine, printing its SNDR; it takes two to two and a half hours of one core. The second runs the tests of the measurement scripts.

```
make sine
make test
```

`make model-sweep` sweeps the real-number model from -6 to 0 dBFS into doc/model-sweep.txt, and `make plots` draws the model's spectrum at -3 dBFS and its SNDR against input level into doc/ with gnuplot. Both take the parameters in model/parameters_tt.txt, which a typical run of the model bench wrote.

The project needs `signoff`, the sign-off command installed on the machine, and is judged by it alone: `signoff run signoff/cunning_pair.toml` runs every bench of the configuration at every corner against the locked limits in `signoff/cunning_pair.limits.toml`. Only its last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. The project also needs ngspice 45 with XSPICE and d_cosim, Verilator, xschem, Tcl 8.6 with tcllib (math::linearalgebra solves the sine fit) and the sky130A PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages that it calls, builds everything from source, runs the sign-off, prints the pending list and runs the tests.

## Design

| block | kind | contents |
|---|---|---|
| bias | xschem | weak-inversion beta multiplier on res_high_po with start-up, seven 100 nA NMOS mirror outputs |
| ota1, ota2 | xschem | two-stage Miller fully differential OTA, PMOS lvt input pair at 0.671 V, switched-capacitor CMFB, MIM Miller capacitors with nulling resistors |
| integ1 | xschem | ota1, Cs of seven 57 fF units per side, DAC1 of eight DWA units and one fixed unit, Ci 0.8 pF, gated references shared by the units, clear switch |
| dacunit | xschem | one DAC1 unit on both sides with its bottom-plate switches |
| integ2 | xschem | ota2, C1 (y1 - DAC2 of the other path), C2 (2 y2 of the other path from two units a side with their bottom plates shorted in phase A), a pair of feedback capacitors that leave both sides at D1 and return on the other side at D3, clear switch |
| comparator | xschem | NMOS preamplifier (about 23 dB, biased from D3 after the opposite clk edge until D1 after its strobe), StrongARM latch, SR latch with long feedback devices and a MIM unit on each output |
| qslice | xschem | one comparator with its own A, B and C summing capacitors per side, the B capacitors' switches and the top-plate reset |
| quantizer | xschem | seven slices, the shared bottom-plate switches of A and C, and the preamplifier bias |
| ladder | xschem | 14 res_high_po segments, taps 1 to 13, two 8:1 DAC2 multiplexers |
| clkgen | xschem | kit standard cells, current-starved delays into Schmitt triggers: D1 to D3, D_r, and the strobe width |
| path, cunning_pair | SPICE | one path, and the top with both paths, ladder, bias, clock generator and logic |
| logic | SystemVerilog, SPICE wrapper | DWA, code registers, chops, overload clear, output stream, in ngspice through d_cosim and Verilator |

The even path samples in clk high (its phase A) and decides at the rising edge. After each clk edge the comparators of the path whose phase B ends decide on its strobe, which lasts about 160 ns and ends about 170 ns before D1, so the SR latches hold every decision before anything else moves. Each path's preamplifiers are biased from D3 after the opposite clk edge, about 2 µs before their summing capacitors are released, until D1 after their strobe. At D1 (about 0.37 µs at tt) the top-plate switches of both paths open, at D2 (about 0.6 µs) the bottom plates open and lclk rises, so the logic takes the new code, updates DWA and DAC2 and toggles the chop of the path entering phase A, and at D3 (about 0.83 µs) the new phases close. D1 to D2 and D2 to D3 are about 200 ns each, so that no time step of the whole-circuit runs holds two of them. At D_r (about 2.5 µs) the summing capacitors of the path entering phase B leave their reset slot, in the order top plates, bottom plates, evaluation.

DAC1 takes the code two decisions old, and its DWA pointer advances by that same code. DAC2 takes the newest code. The logic clears both integrators for 32 lclk edges (1 ms, until the OTAs' common-mode loops have settled) after reset and for one path period after eight extreme codes in a row of both paths. Through every clear the code registers and both DAC selects hold codes 4 (even) and 3 (odd), the overload count runs only while valid is high, and valid rises 24 codes after the clear.

## Layout

The first integrator of the even path is drawn by layout/integ1.tcl, a Magic script that places the kit's own device generators (MOSFETs, cap_mim_m3_1 and res_high_po_0p35) and the kit's inv_1 and tap cells, and wires them, by coordinates. `make layout` writes build/layout/integ1.gds and integ1.mag, and `make layout-png` draws doc/integ1_layout.png. The devices stand in rows. Each pin is carried up on metal2 (metal4 from a capacitor) into a channel above its row, where each net has one metal3 track, and the nets that reach more than one channel, and every port, are joined by metal2 trunks at the left edge, where the ports are labelled. Tracks and trunks stand 1.4 um apart. The Cs and DAC1 units of both sides (sixteen a side with the fixed unit) are interleaved as a checkerboard in an array of 4 by 8, inside a ring of 28 dummy units tied to vss. Ci of each side is two halves of equal area (14.03 um square), placed ABBA. Each device of the ota1 input pair is two 5 um halves, placed ABBA in their own well between dummies, and the NMOS loads are mirrored about the centre between dummies. The CMFB capacitors and gate resistor stand beside their switches, and each Miller nulling resistor is ten 20 um segments in series. LVS merges the halves and segments. Drawing integ1 took the estimated wire loads out of the schematics of integ1, ota1 and dacunit (doc/failures/layout-wire-loads.md), so the schematic benches of ota1 and integ1 now run without those loads, while the ota1 and settling figures in the Results table were measured with them.

signoff/integ1.toml, of kind analog, includes the locked signoff/integ1.limits.toml and judges the drawn integ1 by DRC, LVS, extraction and the settling row, which benches/settle.sp measures on the extracted integ1 with the schematics of the blocks around it. The whole circuit still simulates the schematic of integ1 (signoff/pending).

| item | figure | run |
|---|---|---|
| DRC | 0 errors, KLayout deck and Magic rules | `signoff run signoff/integ1.toml --only drc` |
| LVS | match | `--only lvs` |
| area | 81,672 um2 | `--only lvs` |
| wiring capacitance | 2,916 fF, of which 124 and 129 fF on the top plates, 104 and 108 fF on the OTA inputs, 155 and 158 fF on the outputs | `--only pex` |
| settling, extracted | 0.00042 % at tt, 0.032 % at ss, 0.00065 % at ff (limit 0.05 %) | `signoff sim signoff/integ1.toml settle`, one run a corner |
| output common mode before the step, extracted | 0.824 V at tt, 0.822 V at ss, 0.832 V at ff (0.866, 0.860 and 0.872 V on the schematic with its wire loads, doc/failures/settle-cm-start.md) | `signoff sim signoff/integ1.toml settle`, one run a corner |
| planted fault (a Cs unit left off the array) | caught by LVS, Cs of 162.24 um2 against 189.28 um2 a side | `--only faults` |

The two halves are not wired alike. Before the step, y1 of the extracted integrator stands 59 mV apart at tt with the input at the level of DAC1 code 0, against 0.3 mV on the schematic, and that offset has not been measured in the loop. The failure notes doc/failures/layout-*.md give the history of the drawing.

## Repository

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics, with symbols for the cells that others instantiate |
| spice | the path and the top, and the logic wrapper with its bridges and drivers |
| rtl | the logic in SystemVerilog |
| model | the real-number model of the modulator in SystemVerilog, around the logic core of rtl, and the typical parameters that the sweep uses |
| benches | ngspice decks, one per block bench, harness.inc, the whole-circuit harness that the dc, sine, power and loop benches share (rst_n is released at 90 us), and the logic's two Icarus testbenches |
| scripts | the whole-circuit benches and their measurement scripts in Tcl (code stream, mean, window-weighted sine fit, in-band SNDR, decisions against Q(v)), the logic bench and the flow bench |
| flow | the design configuration and constraints of the logic for the stock OpenROAD flow |
| signoff | the configuration, the locked limits and the pending list |
| tests | tests of the measurement scripts under tcltest, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc | design review and design failures |
