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

The figures below are from `signoff sim` runs of single benches and from the clean-clone run of `.ci/run` described under Verification, each naming its bench and corner. They come from the schematics unless marked extracted or model. The whole circuit simulates the schematic of integ1 and not its extraction. The corners are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C) and ff (1.98 V, 70 C, low R and C), and where a row runs at several corners the worst figure is given.

| row | limit | figure | run | status |
|---|---|---|---|---|
| model_sndr | at least 63 dB | 66.61 dB at ff (67.99 at tt, 68.20 at ss), model | model bench, lowest of three draws, clean-clone run | met |
| dc_error | at most 8 mV | 0.89 mV at worst (tt and ss at +0.2 V, ff at -0.2 V), one step of a 256-code mean | dc bench, clean-clone run on commit 2d64c69 | in signoff run at tt, ss and ff at -0.2 and +0.2 V; fails with the drawn integ1 (about 13 mV at tt, loop bench estimate), see integ1-layout in signoff/pending |
| agreement | at most 8 mV at five levels | 1.79 mV at worst at -0.5, 0 and +0.5 V (tt at -0.5 V and ss at +0.5 V), model against schematic; at -0.2 and +0.2 V at every corner in the clean-clone run under Verification | dc_extra bench, tt, ss and ff, `signoff sim` at commit f6b30f0, outside CI; dc bench, the runs of dc_error | met outside CI at the three other levels; pending: they run as bench dc_extra outside CI, for their cost |
| settling | at most 0.05 % | 0.0351 % at ss, extracted integ1 between bench sources, full-scale step | settle bench of signoff/integ1.toml, `signoff sim` at ss, commit a6f2291 | met |
| ota1_gain, ota2_gain | at least 60 dB | 62.87 dB, 62.87 dB | ota1 and ota2 benches, ss | met |
| ota1_pm, ota2_pm | at least 60 deg, lower phase | 73.7 deg, 68.7 deg | ota1 and ota2 benches, ff | met |
| ota1_cm_pm, ota2_cm_pm | at least 45 deg | 105.5 deg, 101.7 deg | ota1 and ota2 benches, ff | met |
| power | at most 20 uW | 10.83 uW | power bench, tt, clean-clone run at commit 3f5e022 | met |
| sine_sndr | at least 60 dB | 75.88 dB (85.4 CPU minutes) | sine_record bench, tt, `signoff sim` at commit f6b30f0, outside CI | met outside CI; pending: not in signoff run, for its cost |
| sine_model_gap (project) | at most 3 dB | 1.02 dB (noiseless model 76.91 dB against 75.88 dB); the design review read about 8 dB on an earlier circuit (63.47 dB against at least 71.35 dB) | sine_record bench, tt, `signoff sim` at commit f6b30f0, outside CI | met outside CI; pending: not in signoff run, for its cost |
| startup | at most 100 us | 9.70 us at ss | startup bench, clean-clone run | met |
| settling, schematic (project configuration) | at most 0.05 % | 0.0037 % at ss, full-scale step | settle bench, `signoff sim` at ss, commit a6f2291 | met |
| logic_bench, logic_reset | 0 | 0 failed checks over 4,000 lclk edges, 0 unknown outputs over 410 checks | logic bench (Icarus, RTL) | met |
| flow_violations, flow_setup, flow_hold | 0, at least 0 ns | 0, 28,237.9 ns, 0.211 ns | flow bench, ss_n40C_1v60 and ff_n40C_1v95 with 5 % derate | met |
| loop_wrong_far, loop_y1_error, loop_y2_error (project) | 0, 10 mV, 30 mV rms | 0 (1 of 71 decisions off Q(v), 0.004 LSB), 0.48 mV, 0.65 mV at tt on commit 7bfc407; before it, 0.5 mV, 0.68 mV at tt (33.76 CPU minutes); 0, 7 mV, 0.6 mV at ss (34.52) | loop bench, `signoff sim` at tt and ss, commit 22e8209 (the row is bound at tt) | met |
| quantizer_codes, quantizer_transitions (project) | 8, at most 0.1 LSB | 8, 0.064 LSB | quantizer bench (static ramp of v), tt and ss | met |
| quantizer_clocked_codes, quantizer_clocked_transitions, quantizer_wrong_far (project) | 8, at most 0.1 LSB, 0 | 8, 0.045 LSB at ff (0.041 at tt, 0.040 at ss), 0; 0.009 LSB at tt on commit 7bfc407 | quantizer_clocked bench, `signoff sim` at tt, ss and ff, commit d2ccf32, and at tt on 7bfc407 | met |
| comparator_offset (project) | sigma at most 6 mV at v, 20 samples | 4.50 mV | comparator_summing bench, tt, `signoff sim` at commit d2ccf32 | met |
| offset (stretch) | reported, two mismatch samples at 0 V | -0.89 and +16.96 mV | dc_extra bench, tt, `signoff sim` at commit f6b30f0, outside CI | reported; pending: the samples run outside CI, for their cost |
| preamp_hysteresis (project) | at most 1 mV, 20 samples | 0.0001 mV | preamp bench, tt, `signoff sim` at commit d2ccf32 | met |
| clear_cm (project) | at most 10 mV at -0.2 and +0.2 V | 5.47 mV at ff and -0.2 V (3.95 mV at tt, 5.28 mV at ss); outside the row's levels 66.78 mV at ss and +0.5 V (57.61 mV at -0.5 V, 6.44 mV at worst at tt and ff), not examined (failure note on the clear) | dc bench, clean-clone run on commit 2d64c69; dc_extra, `signoff sim` at commit f6b30f0 | met where run; in signoff run at every corner |
| chop_gap, chop_lead, strobe_lead, pre_lead, pre_hold (project) | positive, 100 ns, 20 ns, 0.5 us, 20 ns | 211.7 ns, 213.1 ns, 147.7 ns, 1.52 us, 147.6 ns | clkgen bench, ff | met |
| integ2_gain_error, integ2_leak, integ2_hold (project) | 0.5 %, 0.5 %, 1 mV | 0.305 %, 0.246 % at ss, 0.169 mV at ss (0.045 at tt, 0.044 at ff) | integ2 bench at tt, ss and ff, `signoff sim` on commit 7bfc407, schematic | met, and at the crossed corners |
| slot_break (project) | at least 0 ns | 1.48 ns at ff (2.25 at tt, 3.97 at ss) | integ2 bench at tt, ss and ff, `signoff sim` on commit 7bfc407, schematic | met |
| model_sndr_goal (stretch) | at least 65 dB | 66.61 dB, model | model bench, ff, clean-clone run | met |
| model_sfdr (stretch) | at least 80 dBc | 76.26 dBc, model | model_mismatch bench, tt, five samples, clean-clone run | missed |

### The modulator

The comparator was reworked for the offset budget at v and for the solver (doc/failures/comparator-offset-at-v.md). Its preamplifier stores its offset on two coupling capacitors in the reset slot, has unit loads with a fixed positive-feedback ratio of 2/3 and a 100 nA tail, and each StrongARM output carries a 3 by 3 um MIM capacitor, so the regeneration takes about 44 ns and the truncation-error test follows it. Through the summing capacitors the offset of comparator 4 is 4.50 mV sigma at v over 20 samples against 6 mV (comparator_summing bench at commit d2ccf32), and the loop bench at tt makes no decision off Q(v).

Clocked in the loop's own slots at the whole-circuit tolerance, the quantizer meets its rows at every corner (worst transition 0.045 LSB at ff, 0.040 LSB at ss, quantizer_clocked bench at commit d2ccf32). At ss the summing nodes' top-plate reset switches and the preamplifier's auto-zero switches used to be standard nfets at about 0.79 V, which read about 0.9 Mohm at ss and 0 C, so a DAC2 step of the other path was still on the summing nodes when the offset storage released, and the coupling capacitors kept it as offset (0.151 LSB, two decisions far from Q(v)). They are now minimum lvt devices (doc/failures/quantizer-clocked-decisions.md).

At ff the loop used to fail because two bistable stages changed state inside single long solver steps at the end of the reset slot: the Schmitt trigger of the D_r delay, which gave the logic an extra lclk edge, and the comparators' SR latches, which swapped a held decision after the logic had taken it. The D_r delay now ends in a second starved stage without hysteresis, and the SR latch is set and reset through inverters and held by keepers limited to about 25 nA (doc/failures/loop-ff-step-errors.md). With both changes the dc bench at ff and +0.2 V reads 0 mV (`signoff sim`, commit 22e8209). The common mode of both even-path OTAs, averaged over a path period, moves 5.16 mV (tt) and 6.29 mV (ss) from the release of the clear to 1.4 ms later. Sampled at single instants, as the dc bench did before, the quantizer's kicks within a period had read 17 to 38 mV (doc/failures/clear-cm-step.md).

The real-number model (doc/model.md) runs the loop of the plan's signal-flow table around the RTL logic core, with the OTA gains, integ1's settling error, kT/C and OTA noise estimates from .noise, and three fixed-seed draws of comparator offsets, DAC1 units and ladder segments, all simulated at the corner by the model bench (2.8 to 3.3 CPU minutes a corner in the clean-clone run at commit 6c2900a). Without noise the draws read at least 71.35 dB (single model bench runs before the merge), so the noise estimates set model_sndr. The model stays clear of an overload up to -2.5 dBFS and trips its first overload clear at -2.25 dBFS (doc/model-sweep.txt). The dc bench runs the model from the same start and input after each transistor run and prints its mean and the difference (agree_mv).

The logic bench runs in Icarus on the RTL. Its self-checking testbench drives the logic core with random decisions from a fixed seed and bursts of extreme codes, and checks after every lclk edge that each DAC1 selection is contiguous modulo 8 and is the DWA run of the code two decisions old, that DAC2 takes the newest code, that a clear holds the code registers and selects at 4 (even) and 3 (odd), that an overload clear starts exactly at the eighth extreme decision in a row counted while valid is high, and that the first 24 codes after a clear are not valid. The model instantiates the same logic core, and its overload test requires valid to return after an overload and the codes after the clear to equal those of a fresh start. The reset test holds rst_n low with unknown comparator inputs and checks every output bit for x or z.

The flow bench takes rtl/ through the stock OpenROAD flow on sky130hd (flow/config.mk, scripts/flow_bench.tcl), repairs timing at ss_n40C_1v60 and ff_n40C_1v95 with a hold margin of 0.1 ns, and times the routed block at each corner with OpenRCX parasitics and a 5 % derate. The routed block has 432 cells in 4,018 um2, and the flow's power report gives 0.35 uW at its default activity and the slow corner. That figure is stated apart from the power row, which counts the kit inverters that drive the switches but not the logic core, since the core runs in ngspice as a Verilator model.

### Crossed corners

The shortest bench of every block was run once, outside CI, at four corners that cross the locked ones: ss at 1.98 V and 0 C with high R and C, ff at 1.62 V and 70 C with low R and C, ss at 1.62 V and 0 C with low R and C, and ff at 1.98 V and 70 C with high R and C (a scratch configuration with those corners and the locked rows, `signoff sim`, schematic). The OTA and bias runs were made on commit f87126d's circuits, the settle run on commit 0d5d664's, the static quantizer runs on commit ba4c668's (the present comparator and qslice), and the clkgen and integ2 runs on commit 7bfc407's (the present clock generator).

| bench | worst figure over the four | limit | held |
|---|---|---|---|
| ota1 | gain 62.72 dB (ss, low R and C), phase margin 72.9 deg (ff, 1.62 V), CM margin 101.5 deg | 60 dB, 60 deg, 45 deg | yes |
| ota2 | gain 62.72 dB (ss, low R and C), phase margin 68.4 deg (ff, 1.62 V), CM margin 101.7 deg | 60 dB, 60 deg, 45 deg | yes |
| startup | 9.75 us (ss, low R and C) | 100 us | yes |
| clkgen | chop_gap 185.6 ns, chop_lead 182.6 ns, strobe_lead 129.4 ns, pre_lead 1.77 us, pre_hold 129.2 ns (all ff, 1.62 V) | positive, 100 ns, 20 ns, 0.5 us, 20 ns | yes |
| settle | 0.0018 % (ss, low R and C) | 0.05 % | yes |
| quantizer (static ramp) | 8 codes, worst transition 0.076 LSB (ff, 1.98 V; 0.064 at ss, 1.98 V, 0.049 at the two low corners) | 8, 0.1 LSB | yes |
| integ2 | integ2_hold 0.136 mV (ff, 1.62 V), 0.068 mV (ss, 1.98 V), 0.045 mV (ss, low R and C), 0.028 mV (ff, 1.98 V); slot_break 1.74 ns (ff, 1.98 V), 2.10 ns (ss, 1.98 V), 2.41 ns (ff, 1.62 V), 3.35 ns (ss, low R and C) | 1 mV, at least 0 ns | yes |

At ff with 1.98 V, signoff called integ2_hold "not measured", because 0.028 mV lies so far under the 1 mV limit that it suspected the unit. The bench prints the figure in mV, so the integ2 bench now declares it with as_printed. Before the mend in the clock generator at commit 7bfc407, integ2_hold missed at ff with 1.62 V and low R and C (1.110 mV, commit dfdcc27), and slot_break was negative at every corner run (-0.90 to -2.08 ns). D_r is now later, 2.42 us after the falling edge at that corner, so ota2 has settled the kick of the feedback pair's return before the top plates open. The end of the reset slot is now made by sensing the slot lines themselves, so the bottom plates are off before evaluation begins (doc/failures/integ2-hold-read-at-d-r.md).

### Planted faults

| fault | slip | caught by |
|---|---|---|
| dac1_newest_code (logic) | the even DAC1 takes the newest code | `make logic-check`, 1,555 failed checks |
| ota2_miller_copied (circuit) | ota2's Miller capacitors drawn at the 4.5 um size of its sense capacitors | ota2_pm, 22.9 deg at tt in a trial on a copy |
| cs_unit_left_off (layout, signoff/integ1.toml) | one Cs unit a side left off the array | LVS, Cs of 162.24 um2 against 189.28 um2 a side |
| ota2_diode_loads_short_drivers (circuit, carried by the model) | ota2's cross-coupled load units (M4, M14) drawn as diodes and its output devices (M6, M7) at 0.15 um | model_sndr, 53.81 dB at ff (55.28 at tt, 54.92 at ss) with ota2 at 25.78 dB of gain (27.12, 27.31), model bench on a patched copy by `signoff sim`, one run a corner; a [[fault]] of signoff/cunning_pair.toml since commit a6f2291 |

The model is far more sensitive to the gain of ota2 than to that of ota1, so the fault that the model must carry is placed in ota2. On the typical parameters (model/parameters_tt.txt, model runs alone) the SNDR holds 66.7 dB with ota1 at 15 dB of gain and falls under 63 dB only below about 9 dB, while ota2 at 34 dB already gives 62.3 dB. None of the single slips that were tried qualified. One StrongARM input device at half width moved model_sndr only to 67.56 dB at tt, because it shifts every threshold alike, and the preamplifier's cross-coupled load units drawn as diodes made the model overload, so the bench ended in an error. In ota2 the cross-coupled load units drawn as diodes leave 41.0 dB of gain, and the output current sources drawn as diodes leave 23.6 dB at tt but no common-mode crossing at ss, where the deck and so the model bench would end in an error. The planted fault therefore combines the diode loads with output devices at the minimum length (doc/failures/model-fault-sensitivity.md). It is a [[fault]] of signoff/cunning_pair.toml, so `signoff run` reruns model_sndr at every corner on the patched copy after its benches.

### Solver settings and simulation cost

Every whole-circuit run uses Gear integration at reltol 3e-3 with device bypass, KLU and xtrtol 7 (benches/harness.inc). Trapezoidal integration made comparator latches flip in single time steps. Since the SR latches were given current-limited keepers, the loop bench at tt keeps every decision within 0.1 LSB of Q(v) at reltol 5e-3 and 1e-2 as well, for 16 and 22 % less CPU, but the integrators' step errors grow with the tolerance (y2 0.65, 0.86 and 1.07 mV rms), so the setting stays at 3e-3 (doc/failures/whole-circuit-cost.md). `make solver` runs the loop bench at these settings and at a tight reference (Gear, reltol 1e-4, no bypass, trtol 1, 0.5 us step). The reference has not yet run to completion (a run on commit f6b30f0 was stopped unfinished after about 120 CPU minutes, to leave the machine to the clean-clone run), so the comparison that the settings must pass is still open.

About 12.6 Newton iterations are spent per time point, and each of the six events of a half period (the clock edge with the decisions, D_s, D1, D2, D3 and D_r) costs 210 to 350 iterations. The Schmitt triggers of the clock generator cause most of the failed Newton solves at D_s to D_r. Second starved stages in place of the four Schmitt triggers keep every clkgen row and every decision of the loop bench on the present circuit, but cut its CPU by only 10 % and its time points by 7 %, so the Schmitt triggers stay.

| quantity | figure | run |
|---|---|---|
| timepoints per path period | 249.2 at tt | loop bench, `signoff sim` at commit f6b30f0 |
| loop bench, 3.4 ms | 15.09 CPU minutes at tt alone, 14.47 to 16.83 beside five to eight other ngspice runs | loop bench, `signoff sim` at commit f6b30f0 |
| dc bench, 10 ms, 256 codes from valid, then the model | 46.8 to 48.7 CPU minutes at tt beside six to eight other ngspice runs | dc_extra bench at -0.5, 0 and +0.5 V, `signoff sim` at commit f6b30f0 |
| sine record, 18.2 ms, 512 codes from valid | 85.4 CPU minutes at tt beside six to eight other ngspice runs | sine_record bench, `signoff sim` at commit f6b30f0 |
| comparator_summing, one sample | about 3 CPU minutes | comparator_summing bench |

CPU figures depend on the machine. The one of the runs at commit f6b30f0 (8 cores) ran the loop bench in 15.09 CPU minutes, against 10.8 in the clean-clone run at commit 6c2900a and 33.76 at commit 22e8209 on two other machines, for the same time points per path period within 4 %. The budgets of 25 CPU minutes for a 256-code run and 50 for the sine record are therefore missed by about a factor of 2 on the present machine.

`signoff run` simulates the dc bench at -0.2 and +0.2 V at tt, ss and ff, for dc_error, clear_cm and the agreement row at those levels. The agreement row's levels -0.5, 0 and +0.5 V and the offset row's two mismatch samples would add eleven runs of about 48 CPU minutes, and the 512-code sine record one of 85, which would be the longest run of CI by almost half. They run outside CI as the benches dc_extra (`make dc-extra`) and sine_record (`make sine`), and their rows stand in signoff/pending with that reason. The dc bench exits with a message at the levels and samples it leaves to dc_extra. Each run is one ngspice thread at the default priority. The model's block runs for the agreement row go on beside the transistor run. CPU time is taken from bash's `times` around ngspice, because ngspice 45's own rusage prints no CPU time.

### Verification

A clean-clone run of `.ci/run` started on commit 2d64c69 at 22:42 UTC. It ran in a clone with a read-only copy of the shared folder beside it, so the lock check ran, and with an empty HOME, on a machine of 8 cores, the one of the runs at commit f6b30f0 in the tables above. Each ngspice run was one thread at the default priority. For its first few minutes it shared the machine with the last offset sample of dc_extra. The figures below come from its logs.

- signoff/integ1.toml ended SIGNOFF PASS (6 passed): DRC, LVS, the extraction, the settling row on the extraction and the planted layout fault.
- dc bench in signoff run, schematic: dc_error 0.89 mV at worst (0.89 mV at +0.2 V at tt and ss, at -0.2 V at ff), agree_mv 0.89 mV at worst (ff), clear_cm 5.47 mV at worst (ff, -0.2 V). The six runs cost 50.5 to 68.1 CPU minutes each (ss the dearest), and all six had ended about 73 minutes after the start.
- The run ended with exit status 0 after 5,173 s (86 minutes), and its last line was "82 passed, 0 failed". signoff/cunning_pair.toml ended SIGNOFF OPEN: the spec check passed 36 of 39 items in 4,379 s, and all three planted faults were caught in 756 s. The three open items are the pending rows sine_sndr, sine_model_gap and agreement, and the lock check passed.

The run before, on commit 8447cfd on a slower machine, ended with exit status 0 after 9,402 s, over the 7,200 s that CI allows. There integ1 was SIGNOFF PASS, cunning_pair SIGNOFF OPEN (36 of 39 spec items, 3 of 3 faults), its six dc runs cost 97.0 to 116.9 CPU minutes each, and `make test` gave 80 passed, 0 failed.

## Use

The first command runs the real-number model at -3 dBFS and draws its spectrum and its SNDR against input level into doc/ (a few seconds for the -3 dBFS record, about four minutes of CPU with the sweep that the second plot needs). The transistor record of the same input is `make sine`, which took 85.4 CPU minutes at commit f6b30f0 and read 75.88 dB. `make dc-plot` draws the DC transfer of the transistors and the model (doc/dc-transfer.png) from the table doc/dc-transfer.txt, whose rows are copied from the dc runs that they name. The second command runs the tests of the measurement scripts and the model.

```
make plots
make test
```

`make model-sweep` writes doc/model-sweep.txt, `make layout` draws integ1 into build/layout, `make layout-png` pictures it, `make ota-plot` draws the OTAs' loop gain at tt into doc/ota-loop-gain.png, and `make solver` runs the loop bench at the whole-circuit settings and at the tight reference. The model's make targets take the parameters in model/parameters_tt.txt, which a typical run of the model bench wrote.

The project needs `signoff`, the sign-off command installed on the machine, and is judged by it alone: `signoff run signoff/cunning_pair.toml` runs every bench of the configuration at every corner against the locked limits in `signoff/cunning_pair.limits.toml`, and `signoff run signoff/integ1.toml` judges the drawn integ1. Only the last line `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. The project also needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, xschem, Magic, KLayout, Tcl 8.6 with tcllib, gnuplot and the sky130A PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages that it calls, builds everything from source, runs both sign-off configurations side by side, prints the pending list and runs the tests.

## Design

| block | kind | contents |
|---|---|---|
| bias | xschem | weak-inversion beta multiplier on res_high_po with start-up, seven 100 nA NMOS mirror outputs |
| ota1, ota2 | xschem | two-stage Miller fully differential OTA, PMOS lvt input pair at 0.671 V, switched-capacitor CMFB, MIM Miller capacitors with nulling resistors |
| integ1 | xschem | ota1, Cs of seven 57 fF units per side, DAC1 of eight DWA units and one fixed unit, Ci 0.8 pF, gated references shared by the units, clear switch |
| dacunit | xschem | one DAC1 unit on both sides with its bottom-plate switches |
| integ2 | xschem | ota2, C1 (y1 - DAC2 of the other path), C2 (2 y2 of the other path from two units a side with their bottom plates shorted in phase A), a pair of feedback capacitors that leave both sides at D1 and return on the other side at D3, clear switch |
| comparator | xschem | NMOS preamplifier (gain about 7.6 from unit loads, three diodes and two cross-coupled a side, 100 nA tail) whose offset is stored on coupling capacitors in the reset slot, StrongARM latch with a MIM unit on each output, SR latch with long feedback devices and a MIM unit on each output |
| qslice | xschem | one comparator with its own A, B and C summing capacitors per side, the B capacitors' switches and the top-plate reset |
| quantizer | xschem | seven slices, the shared bottom-plate switches of A and C, and the preamplifier bias |
| ladder | xschem | 14 res_high_po segments, taps 1 to 13, two 8:1 DAC2 multiplexers |
| clkgen | xschem | kit standard cells; current-starved delays into Schmitt triggers for D1 to D3 and the strobe width, and into a second starved stage for D_r; a break-before-make chain at the end of the reset slot that senses its own lines |
| path, cunning_pair | SPICE | one path, and the top with both paths, ladder, bias, clock generator and logic |
| logic | SystemVerilog, SPICE wrapper | DWA, code registers, chops, overload clear, output stream, in ngspice through d_cosim and Verilator |

The even path samples in clk high (its phase A) and decides at the rising edge. After each clk edge the comparators of the path whose phase B ends decide on its strobe, which lasts about 160 ns and ends about 170 ns before D1, so the SR latches hold every decision before anything else moves. Each path's preamplifiers are biased from D3 after the opposite clk edge, about 2 µs before their summing capacitors are released, until D1 after their strobe. At D1 (about 0.37 µs at tt) the top-plate switches of both paths open, at D2 (about 0.6 µs) the bottom plates open and lclk rises, so the logic takes the new code, updates DWA and DAC2 and toggles the chop of the path entering phase A, and at D3 (about 0.83 µs) the new phases close. D1 to D2 and D2 to D3 are about 200 ns each, so that no time step of the whole-circuit runs holds two of them. At D_r (about 3.2 µs after the falling edge at tt, 2.4 µs at ff with 1.62 V and low R and C, 4.4 µs at worst; clkgen bench) the summing capacitors of the path entering phase B leave their reset slot, in the order top plates, bottom plates, evaluation. The order is made by sensing: the bottom-plate lines move only once the top-plate line has crossed a gate threshold, and the evaluation lines only once both bottom-plate lines have crossed mid-supply, after a further delay of two long-channel inverters.

DAC1 takes the code two decisions old, and its DWA pointer advances by that same code. DAC2 takes the newest code. The logic clears both integrators for 32 lclk edges (1 ms, until the OTAs' common-mode loops have settled) after reset and for one path period after eight extreme codes in a row of both paths. Through every clear the code registers and both DAC selects hold codes 4 (even) and 3 (odd), the overload count runs only while valid is high, and valid rises 24 codes after the clear.

## Layout

The first integrator of the even path is drawn by layout/integ1.tcl, a Magic script that places the kit's own device generators (MOSFETs, cap_mim_m3_1 and res_high_po_0p35) and the kit's inv_1 and tap cells, and wires them, by coordinates. `make layout` writes build/layout/integ1.gds and integ1.mag, and `make layout-png` draws doc/integ1_layout.png. The devices stand in rows. Each pin is carried up on metal2 (metal4 from a capacitor) into a channel above its row, where each net has one metal3 track, and the nets that reach more than one channel, and every port, are joined by metal2 trunks at the left edge, where the ports are labelled. Tracks and trunks stand 1.4 um apart. The Cs and DAC1 units of both sides (sixteen a side with the fixed unit) are interleaved as a checkerboard in an array of 4 by 8, inside a ring of 28 dummy units tied to vss. Ci of each side is two halves of equal area (14.03 um square), placed ABBA. Each device of the ota1 input pair is two 5 um halves, placed ABBA in their own well between dummies, and the NMOS loads are mirrored about the centre between dummies. The CMFB capacitors and gate resistor stand beside their switches, and each Miller nulling resistor is ten 20 um segments in series. LVS merges the halves and segments. Drawing integ1 took the estimated wire loads out of the schematics of integ1, ota1 and dacunit (doc/failures/layout-wire-loads.md), so the schematic benches of ota1 and integ1 now run without those loads, while the ota1 and settling figures in the Results table were measured with them.

signoff/integ1.toml, of kind analog, includes the locked signoff/integ1.limits.toml and judges the drawn integ1 by DRC, LVS, extraction and the settling row. A row of that kind counts only where its bench holds laid-out cells alone, so the settle bench of integ1 (benches/integ1_settle.sp) holds the extracted integ1 between bench sources, while the project configuration keeps benches/settle.sp with the schematics of the blocks around it. Both step the input from the level of DAC1 code 0 (-0.8 V differential) to full scale (+0.8 V), the largest step, after the OTA's common-mode loop has settled, and read the error from one history. In the bench of integ1 the phases are pulse sources with 1 ns edges through 5 kohm at the clock generator's edge times at ss (D1, D2 and D3 426, 683 and 942 ns after the clock edge), whose late D3 gives the shortest phase B of the three corners. The OTA's 100 nA bias comes through a kit NMOS mirror, vcm and vcmi are taps 7 and 3 of fourteen kit res_high_po segments between the references, each with 100 ohm source resistance, and y1 is loaded by integ2's C1 with its switches and by the seven quantizer summing capacitors a side. The whole circuit still simulates the schematic of integ1 (signoff/pending).

| item | figure | run |
|---|---|---|
| DRC | 0 errors, KLayout deck and Magic rules | `signoff run signoff/integ1.toml --only drc` |
| LVS | match | `--only lvs` |
| area | 81,672 um2 | `--only lvs` |
| wiring capacitance | 2,916 fF, of which 124 and 129 fF on the top plates, 104 and 108 fF on the OTA inputs, 155 and 158 fF on the outputs | `--only pex` |
| settling, extracted | 0.0351 % at ss with the full-scale step (limit 0.05 %); with the earlier step to the -3 dBFS peak, 0.00049 % at tt, 0.035 % at ss and 0.00060 % at ff | `signoff sim signoff/integ1.toml settle` at ss, commit a6f2291; the earlier figures from one `signoff run signoff/integ1.toml`, SIGNOFF PASS |
| output common mode before the step, extracted | 0.809 V at tt, 0.807 V at ss, 0.812 V at ff (0.867, 0.863 and 0.869 V on the schematic) | the same runs, and `--schematic` |
| planted fault (a Cs unit left off the array) | caught by LVS, Cs of 162.24 um2 against 189.28 um2 a side | `--only faults` |

The two halves are not wired alike. Before the step, y1 of the extracted integrator stands 48 mV apart at tt (39 mV at ss, 57 mV at ff) with the input at the level of DAC1 code 0, against 0.3 mV on the schematic. With the clock generator's own phases in benches/settle.sp it stood 59 mV apart at tt, and settling read 0.00042 %, 0.032 % and 0.00065 % at tt, ss and ff. In the loop bench at tt with the extraction in both paths, the y1 steps miss their equation by 6.25 mV on average and 7.21 mV at worst (0.49 mV worst on the schematic), about 13 mV input-referred, because pbt couples 3.5 fF more to tn than to tp (failure note "integ1 layout: offset from the top-plate switch line"). That run also cost 41.68 CPU minutes against 35.28 on the schematic under the same load, 18 % more, so the project configuration keeps the schematic of integ1 (failure note "integ1 layout: cost of the extraction in the whole circuit"). The failure notes doc/failures/layout-*.md give the history of the drawing.

## Repository

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics, with symbols for the cells that others instantiate |
| spice | the path and the top, and the logic wrapper with its bridges and drivers |
| rtl | the logic in SystemVerilog |
| model | the real-number model of the modulator in SystemVerilog, around the logic core of rtl, and the typical parameters that the sweep uses |
| benches | ngspice decks, one per block bench, harness.inc, the whole-circuit harness that the dc, sine, power and loop benches share (rst_n is released at 90 us), and the logic's two Icarus testbenches |
| scripts | the whole-circuit benches and their measurement scripts in Tcl (code stream, mean, window-weighted sine fit, in-band SNDR, decisions against Q(v)), the model bench, sweep and plots, the logic bench and the flow bench |
| layout | the Magic script that draws integ1, and the KLayout script that pictures it |
| flow | the design configuration and constraints of the logic for the stock OpenROAD flow |
| signoff | the two configurations, the locked limits and the pending list |
| tests | tests of the measurement scripts under tcltest, with their inputs in tests/cases, and the planted faults in tests/faults |
| doc | datasheet, model description, design review, design failures, the model sweep and the plots |
