# Real-number model

The model (model/cunning_pair_model.sv) is the loop of the signal-flow table in the architecture, with both paths and the cross-coupling branches, around the logic core of rtl/logic_core.sv, which it instantiates unchanged. It runs in Verilator (`--binary --timing`), where a record of 16,384 codes takes well under a second. Each step of the model is one decision at a clk edge:

1. The deciding path p forms u = y1 + 2 y2x - L2(cx) and v = u - y2, where y2x is the other path's y2 and L2(cx) the ladder level of the other path's DAC2 select.
2. Its seven comparators compare v with t_k + o_k, and lclk clocks the thermometer code into the logic core, which updates the DWA pointer, the DAC selects, the clear, the code and valid.
3. Path p enters phase A: its integ2 integrates, y2 = u - y2, and its integ1 samples the input.
4. The other path enters phase B: its integ1 integrates, y1 = y1 + 0.5 (vin - L1), with L1 from the DAC1 units that its select names.
5. While the clear is asserted, y1 and y2 of both paths are held at zero.

## Block effects

| effect | model | source at each corner |
|---|---|---|
| OTA finite gain A | integ1: y1 = (y1 (1 + 1/A) + 0.5 (vin - L1)) / (1 + (1 + r1)/A), r1 = 16/14 (Cs and DAC1 against Ci); integ2: y2 = (u - y2 (1 + 1/A)) / (1 + (1 + r2)/A), r2 = 3 | gain_db of the ota1 and ota2 decks |
| settling | each integ1 step reaches (1 - e) of its final value | error_pct of the settle deck |
| clipping | y1 and y2 are limited to ±2 min(0.7 V, vdd - 1.1 V) differential, which keeps each side 0.2 V inside either rail | corner supply |
| comparator offset | o_k at v, seven a path | offset deck, one draw per seed |
| DAC1 mismatch | each of the nine units a path has its own weight | unit capacitors of the draw |
| ladder mismatch | taps, thresholds t_k = tap(k+3) - tap(11-k) and DAC2 levels tap(2c) - tap(14-2c) from 14 segment weights | ladder segments of the draw |
| kT/C and OTA noise | gaussian noise per sample, seeded, on the sampled input, on y1 and on y2 | .noise, see below |

The overload clear, valid and the DWA are those of the logic core. The chops only swap the feedback capacitor of integ2, which the equation for y2 already holds, so the model does not use them.

Parameters enter as plusargs, which scripts/model.tcl builds from a Tcl dict.

| plusarg | meaning |
|---|---|
| level, amplitude, frequency, phase | input: level + amplitude sin(2 pi f m / 32 kHz + phase) |
| overload_level, overload_from, overload_to | input replaced by overload_level for decisions from .. to - 1 |
| decisions, reset_decisions | length of the run, and lclk edges held in reset (3, as the whole-circuit harness) |
| gain1, gain2, settle1, clip | OTA gains (linear), settling error (fraction), output limit (V) |
| sample_noise, y1_noise, y2_noise, seed | noise sigmas (V) and the seed of the noise |
| offset_e1 .. offset_o7 | comparator offsets at v (V) |
| unit_e0 .. unit_o8 | DAC1 unit weights, index 8 the fixed unit |
| segment0 .. segment13 | ladder segment weights |

The model prints the valid codes recorded, the share of codes 0 and 7, the largest |v| while valid, the longest run of extreme codes, how often valid fell, and the decision at which the last clear released.

## Block simulations

scripts/model_blocks.tcl builds every deck from $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The ota1, ota2 and settle decks are the block benches of benches/ with their cell includes dropped. The ota decks get one more analysis, a .noise of the differential output in the integrating phase from 10 Hz to 10 MHz. Below 10 Hz the deck's 1 Tohm bias resistors would dominate it.

The offset deck holds 14 qslice instances (seven a path), each with its own summing capacitors, and servoes each threshold pin by the successive approximation of the comparator_summing testbench to within 0.4 mV at v. The slots come from bench sources with 5 ns edges behind 2 kohm, at the tt delays of the clock generator (D1 0.37 us, D2 0.6 us, D3 0.83 us, D_r 3.2 us after the falling edge), and every loop term sits at the common mode behind 3 kohm. The same deck holds the 18 DAC1 unit pairs, read by an AC analysis at 1 MHz, and the 14 ladder segments, read at the operating point, each its own instance so that each draws its own mismatch. Mismatch is switched on and the seed set in the deck's header. Every other block deck runs without mismatch, because with it the OTA decks' measure of the common-mode loop's unity-gain frequency fails (four of five samples at tt). It runs at reltol 1e-3 with trtol 1, which gave the same 14 decisions as reltol 1e-4 on seed 1 at 60 % of the CPU time. Without mismatch every slice reads 0.39 mV, within the resolution of the search.

## Noise estimates

ngspice devices are silent in transient, so the model's noise is an estimate from .noise. kT/C is taken from a .noise of one side of Cs (seven units) and of C1, each behind a kit switch, integrated far past the RC corner, so the figure carries the corner's temperature and capacitance. The differential input-referred variance of integ1 per sample is 2 x 2 x kT/Cs x (1 + 9/7), both sides, the sampling and the integrating phase, and the nine DAC1 units charged alongside Cs. integ2 adds 2 x 2 x 3 kT/C1 on y2. An OTA's integrated output noise in its integrating phase is kept on the integrating capacitor only in the share r/(1 + r) that flowed through the input capacitors, 0.53 for integ1 and 0.75 for integ2.

## Bench

The model bench (`tclsh scripts/model_bench.tcl`) runs the block simulations at the corner, three draws (seeds 1 to 3) and the model. Its figure sndr_db is the lowest SNDR over the draws at -3 dBFS and 200 Hz with DWA and the noise estimates, over 16,384 codes from valid, by the window-weighted sine fit of scripts/codes.tcl with the in-band residual summed from Goertzel bins (spectrum::sndr_db, which reads the same as codes::sndr_db several times faster). sqnr_db is the lowest of the same draws without noise, and ideal_sqnr_db the model without any block effect. The model_mismatch bench runs one draw at the sample's own seed, takes the OTA figures without mismatch and leaves out the settle transient, and prints SFDR at -6 dBFS over 16,384 codes from the windowed spectrum (scripts/spectrum.tcl), with the SNDR at -3 dBFS and the noise estimates beside it. SFDR is taken without the noise estimates, because with them the worst sum of nine bins is a noise peak. Two samples of a first trial at tt read 76.26 and 75.85 dBc with noise, and the tt draw of seed 1 reads 77.0 dBc with noise and 79.1 dBc without. Both print cpu_minutes, the CPU time of the bench with all its children.

## DC agreement

scripts/model_dc.tcl holds `model_dc::mean folder vin ?corner?`, which runs the model at a DC input from the same start as the transistor dc bench (rst_n released on the fourth lclk edge, the clear after reset, valid, 256 codes) and returns their mean referred to the input, in volts. It uses the corner's block figures and neither mismatch nor noise, because the transistor run has neither. Without a corner dict it simulates the blocks at the corner of the signoff run first (about 5 CPU minutes, mostly the settle transient). The dc bench can print the agreement figure as follows:

```
source [file join [file dirname [info script]] model_dc.tcl]
puts [format "agree_mv = %.4f" [expr {1000.0 * abs([model_dc::mean $folder $vin] - $mean)}]]
```

## Results

All figures below are from the model with block figures simulated on the schematics, in `signoff sim` runs of the model bench (three draws, 16,384 codes) on a shared machine. CPU minutes count the whole bench with its children, and the machine's load inflated them (a settle transient took 4.9 CPU minutes alone and about 6 under load).

| corner | OTA DC gain | settling error | SNDR, seeds 1, 2, 3 | sndr_db | sqnr_db | CPU minutes |
|---|---|---|---|---|---|---|
| tt | 63.33 dB | 0.00038 % | 67.77, 68.08, 67.93 dB | 67.77 dB | 71.35 dB | 13.25 |
| ss | 62.87 dB | 0.00328 % | 69.17, 68.76, 68.96 dB | 68.76 dB | 71.87 dB | 14.25 |
| ff | 63.66 dB | 0.00048 % | 67.53, 67.77, 67.05 dB | 67.05 dB | 72.43 dB | 11.84 |

The model without any block effect reads 70.41 dB over 16,384 codes (ideal_sqnr_db). Offsets and DAC mismatch leave the SQNR of the draws between 71.35 and 74.70 dB, and the noise estimates take it down to 67 to 69 dB, so noise, not the quantizer, sets the figure.

| noise estimate, sigma per sample | tt | ss | ff |
|---|---|---|---|
| sampled input (kT/C of integ1) | 278 uV | 236 uV | 330 uV |
| y1 (ota1) | 192 uV | 175 uV | 215 uV |
| y2 (kT/C of integ2 and ota2) | 500 uV | 433 uV | 585 uV |

A first trial of the bench with four draws cost 16.05 CPU minutes at tt and 16.37 at ss, over the 15-minute budget, so the bench draws three. The margin at ss is small on a loaded machine, and the settle transient is most of it.

### Record length

With model/parameters_tt.txt (the tt draw of seed 1) and three noise seeds, 16,384 codes read 67.77, 67.96 and 68.33 dB and 65,536 codes read 67.87, 67.88 and 67.89 dB, 0.10, 0.08 and 0.44 dB apart. A trial at 8,192 codes had read up to 1.1 dB away from 32,768 codes, so the bench takes 16,384.

### Offset deck against comparator_summing

The comparator_summing testbench at tt on seeds 1 and 2 gives 14 offsets at v (the figures of the comparator offset failure note): σ 5.68 mV, the largest 17.6 mV, and 10 of 14 within 1.1 mV of zero. The offset deck of the model bench at tt on seeds 1 and 2 gives 28 offsets: σ 4.47 mV, the largest 10.8 mV, and 6 of 28 within 1.1 mV. Only the spread can be compared, because a seed gives each device a draw that depends on the whole deck (the offset deck's own draws changed when the bench's cell list changed). The two σ agree within the scatter of so few samples (a variance ratio of 1.6, where about 2.1 would be significant at 5 %). The shapes differ, though. The comparator_summing offsets cluster near zero with a few large ones, and those of the offset deck are spread more evenly, so the deck may give too few of the large offsets. The deck shares no A and C bottom-plate switches among its slices and takes its slots from bench sources at the tt delays, which are the likely differences. comparator_summing costs about 9.5 CPU minutes for the seven offsets of one sample, and the offset deck about 1.7 CPU minutes for 14, together with the DAC1 units and the ladder.

## Sweep and plots

`make model-sweep` writes doc/model-sweep.txt from model/parameters_tt.txt (the lowest draw of the tt run above, seed 1), at 0.25 dB steps from -6 to 0 dBFS, once with the overload clear and once with it compiled out. `make plots` draws doc/model-spectrum.png (the output spectrum at -3 dBFS over 8,192 codes) and doc/model-sndr.png (SNDR against input level from the sweep table).

On the typical parameters the model stays at 65.6 to 68.3 dB from -6 to -2.5 dBFS. At -2.25 dBFS an overload clear trips within the record, and with the clear compiled out the SNDR falls under 63 dB from -1.75 dBFS, where the loop runs against the OTA clipping (|v| up to 2.7 V). The count of eight never trips at -3 dBFS, where 11.5 % of the codes are 0 or 7 and |v| stays under 0.58 V.

## Open items

The model_mismatch bench at tt (`signoff sim -j 1` with five samples) reads SFDR of 78.72, 76.82, 76.26, 77.75 and 78.46 dBc, so the stretch row model_sfdr (80 dBc) is missed, with SNDR at -3 dBFS of 67.24 to 68.08 dB and 2.6 to 2.9 CPU minutes a sample. Whether the worst bin sums are harmonics of the mismatch or peaks of the shaped quantization noise has not been checked, and the bench has not been run at ss or ff. Cs mismatch between the paths, which would put an image of the input near half the sample rate, and the DAC2 switch resistance are not modelled. The agreement row needs the dc bench to call `model_dc::mean` and to run at -0.5, 0 and +0.5 V, which has not been done.
