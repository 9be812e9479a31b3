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

Every figure below comes from one run of `.ci/run` in a clean clone of commit 2587c2d, which ran `signoff run signoff/cunning_pair.toml` on the schematics (no layout is extracted yet). A figure is the worst over the corners tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C) and ff (1.98 V, 70 C, low R and C), and the corner that gave it is named. That run ended SIGNOFF FAIL, because dc_error and sine_sndr had no pending rows yet. Both rows now stand in `signoff/pending` with these figures.

| row | limit | figure, schematic | corner | status |
|---|---|---|---|---|
| ota1_gain, ota2_gain | at least 60 dB | 62.87 dB, 62.87 dB | ss | met |
| ota1_pm, ota2_pm | at least 60 deg, lower phase | 73.7 deg, 69.1 deg | ff | met |
| ota1_cm_pm, ota2_cm_pm | at least 45 deg | 103.4 deg, 103.5 deg | ss, ff | met |
| settling | at most 0.05 % | 0.0197 % | ss | met |
| startup | at most 100 us | 9.70 us | ss | met |
| power | at most 20 uW | 12.75 uW | tt | met |
| dc_error | at most 8 mV | 1.8 mV (-0.2 V) and 2.7 mV (+0.2 V) at tt, 0.9 mV at ss -0.2 V, 13.4 mV at ff -0.2 V, no value at ss and ff +0.2 V | all | pending |
| sine_sndr | at least 60 dB | no value: the loop overloads and clears during the record | tt | pending |
| offset (stretch, not bound) | reported | -14.3 mV and -15.2 mV, two mismatch samples at 0 V | tt | reported |
| quantizer_codes (project) | 8 codes | 8 | tt | met |
| quantizer_transitions (project) | at most 0.1 LSB | 0.029 LSB | tt | met |
| comparator_offset (project) | sigma at most 2 mV | 1.48 mV over 20 samples | tt | met |
| chop_gap (project) | positive | 29.1 ns | tt | met |
| model_sndr, agreement, logic_bench, logic_reset, flow rows | | not built | | pending |

The power at typical splits into 3.19 uA for both quantizers, 1.29 uA for both first integrators, 1.28 uA for both chopper integrators, 0.43 uA for the bias, 0.38 uA for the clock generator and 0.92 uW from the references (power bench, same run).

The loop is not yet stable enough at tt and ff: it overloads at -3 dBFS at typical and at DC at the fast corner, so the whole-circuit rows are open. The design failure notes in doc/failures give what was measured and what is suspected.

Simulation cost, from the same run: the whole circuit has 1,289 MOSFETs, a whole-circuit run takes 331 to 350 timepoints per path period, a 256-code dc run at tt takes 30.8 CPU minutes and the 512-code sine run at tt 58.9 CPU minutes (over the 15 minutes planned for a 256-code run), and `.ci/run` took 62 minutes of wall time on 8 cores. Until the model exists, the dc bench simulates only the levels that a row reads (plus and minus 0.2 V, and the mismatch samples at 0 V); its runs at the other agreement levels end at once as not built.

## Use

The first command builds the netlists and the logic library and runs the whole modulator at typical with a -3 dBFS sine, printing its SNDR. The second runs the tests of the measurement scripts.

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
| comparator | xschem | NMOS preamplifier (about 23 dB, enabled in the evaluation slot), StrongARM latch, SR latch |
| quantizer | xschem | seven comparators, each with its own A, B and C summing capacitors per side |
| ladder | xschem | 14 res_high_po segments, taps 1 to 13, two 8:1 DAC2 multiplexers |
| clkgen | xschem | kit standard cells, current-starved delays into Schmitt triggers |
| path, cunning_pair | SPICE | one path, and the top with both paths, ladder, bias, clock generator and logic |
| logic | SystemVerilog, SPICE wrapper | DWA, code registers, chops, overload clear, output stream, in ngspice through d_cosim and Verilator |

The even path samples in clk high (its phase A) and decides at the rising edge. After each clk edge the comparators of the path whose phase B ends decide on its strobe. At D1 (about 0.35 µs) the top-plate switches of both paths open, at D2 the bottom plates open and lclk rises, so the logic takes the new code, updates DWA and DAC2 and toggles the chop of the path entering phase A, and at D3 the new phases close. At D_r (about 2.5 µs) the summing capacitors of the path entering phase B leave their reset slot, in the order top plates, bottom plates, evaluation.

DAC1 takes the code two decisions old, and its DWA pointer advances by that same code. DAC2 takes the newest code. The logic clears both integrators for one path period after reset and after eight extreme codes in a row, holding the code registers and DAC selects at mid-scale meanwhile, and asserts valid 24 codes after a clear.

## Repository

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics, with symbols for the cells that others instantiate |
| spice | the path and the top, and the logic wrapper with its bridges and drivers |
| rtl | the logic in SystemVerilog |
| benches | ngspice decks, one per bench of the configuration |
| scripts | measurement scripts in Tcl (code stream, mean, window-weighted sine fit, in-band SNDR) and the dc bench |
| signoff | the configuration, the locked limits and the pending list |
| tests | tests of the measurement scripts, with their inputs in tests/cases |
| doc | design review and design failures |
