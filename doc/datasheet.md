# cunning-pair datasheet

cunning-pair is a two-path, third-order switched-capacitor delta-sigma modulator for one ECG or EEG channel, built in SKY130 on the 1.8 V devices. The noise transfer function (1 - z^-1)^3 (1 + z^-1) is split into an even and an odd path joined by cross-coupling branches. Each path runs at 16 kHz from the bench clock, so the interleaved 3-bit output stream is 32 kS/s, and the oversampling ratio over the 1 kHz band is 16.

Every figure in this document comes from ngspice on the schematics unless it says otherwise. The first integrator of the even path is drawn and extracted, and its settling is given on the extraction; the whole circuit still simulates the schematic of integ1. The figures marked model come from the real-number model with block figures simulated on the schematics (doc/model.md). The README lists the run behind each row, and the design failure notes in doc/failures give the history of each fault.

## Block diagram

Each path contains a conventional integrator (integ1: ota1, the sampling capacitor Cs and DAC1 of eight data-weighted-averaging units plus one fixed unit), a delayed chopper integrator (integ2: ota2 and a chopped feedback capacitor), and a quantizer of seven StrongARM comparators behind a passive three-capacitor summation of the five loop terms. A resistor ladder gives the thresholds, the common-mode levels and the DAC2 level of each path. A beta-multiplier bias, a clock generator of kit cells and current-starved delays, and the logic (DWA, code registers, chops, overload clear and output stream) serve both paths.

## Pins

| pin | direction | description |
|---|---|---|
| vinp, vinn | analog input | differential input, common mode 0.9 V |
| vrefp, vrefn | analog input | references, 1.3 V and 0.5 V; full scale is ±0.8 V differential |
| clk | digital input | 16 kHz clock; the even path samples while clk is high |
| rst_n | digital input | asynchronous active-low reset of the logic |
| code0, code1, code2 | digital output | newest 3-bit code, code0 the least significant bit |
| path | digital output | path of the newest code (0 even, 1 odd) |
| valid | digital output | high when the code is valid |
| vdd, vss | supply | 1.8 V supply and ground |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.62 | 1.8 | 1.98 | V |
| temperature | 0 | 27 | 70 | C |
| clk frequency | | 16 | | kHz |
| input, differential | -0.8 | | 0.8 | V |

The corners simulated are tt (1.8 V, 27 C), ss (1.62 V, 0 C, high R and C) and ff (1.98 V, 70 C, low R and C).

## Characteristics

| parameter | condition | value | corner | status |
|---|---|---|---|---|
| SNDR over 1 kHz | -3 dBFS, 200 Hz, 512 codes | 75.88 dB | tt | met (at least 60 dB) outside CI; not in signoff run |
| SNDR, noiseless model minus transistors | same record, same start | 1.02 dB | tt | met (at most 3 dB) outside CI; not in signoff run |
| DC error, mean of 256 codes | +0.2 V and -0.2 V | 0.89 mV, one step of a 256-code mean | worst of tt, ss and ff (clean-clone run on commit 2d64c69) | met with the schematic integ1; fails with the drawn integ1 (about 13 mV at tt, loop bench estimate) |
| offset, two mismatch samples | 0 V | -0.89 and +16.96 mV | tt | reported, not bound; outside CI |
| power, supply and references | mid-scale input | 10.18 uW | tt | met (at most 20 uW) |
| OTA DC gain, ota1 and ota2 | | 62.87 dB at least | worst of tt, ss, ff | met |
| OTA phase margin, ota1 and ota2 | integrator feedback factor and load | 73.7 and 68.7 deg at least | worst of tt, ss, ff | met |
| OTA common-mode loop phase margin | | 105.5 and 101.7 deg at least | worst of tt, ss, ff | met |
| first-integrator settling, extracted | full-scale step with DAC1 at code 0, end of phase, between bench sources | 0.0351 % | ss (0.00049 % tt, 0.00060 % ff) | met (at most 0.05 %) |
| comparator offset at v, comparator 4 | 20 mismatch samples, through the summing capacitors | 4.50 mV sigma | tt | met (at most 6 mV) |
| quantizer in the loop's slots, worst transition | no mismatch | 0.045 LSB | worst of tt, ss and ff | met (at most 0.1 LSB) |
| logic power | flow's default activity | 0.35 uW | ss_n40C_1v60 cells, routed | estimate, not in the power row |

![OTA loop gain and phase at tt](ota-loop-gain.png)

## Model

| parameter | condition | value | corner | status |
|---|---|---|---|---|
| SNDR over 1 kHz, model | -3 dBFS, 200 Hz, DWA, lowest of three mismatch draws, with noise estimates | 67.99 dB | tt | met (at least 63 dB) |
| SNDR over 1 kHz, model | same | 68.20 dB | ss | met |
| SNDR over 1 kHz, model | same | 66.61 dB | ff | met |
| SQNR over 1 kHz, model | same draws without noise | 71.35 dB at least | worst of tt, ss and ff | reported |
| highest input without an overload clear, model | 200 Hz | -2.5 dBFS | tt parameters | reported |
| SFDR, model with mismatch and DWA | -6 dBFS, five samples | 76.26 dBc | tt | stretch row missed (at least 80 dBc) |

![model output spectrum at -3 dBFS](model-spectrum.png)

![model SNDR against input level](model-sndr.png)

## Layout

The first integrator of the even path (ota1, the sampling and DAC switches, the Cs and DAC1 units of both sides interleaved in one array inside dummies, and Ci in common centroid) is drawn in Magic from the kit's device generators. It measures 81,672 um2, passes DRC and LVS, and settles within 0.035 % at ss on its extraction.

![integ1 layout](integ1_layout.png)

## Timing

Each path has phase A while its clock half is high and phase B while it is low. The clock generator delays the phase edges D1 to D3 from each clk edge and times the quantizer's reset slot, its evaluation slot (from D_r) and the strobe.

| delay from the clk edge | tt | ss | ff | unit |
|---|---|---|---|---|
| D1, top plates open | 366 | 426 | 324 | ns |
| D2, lclk and chop | 596 | 683 | 535 | ns |
| D3, phases close | 830 | 942 | 750 | ns |

The chop reaches the second integrator at least 213 ns before its integrating top plates close, and the strobe ends at least 148 ns before the first phase edge, at every corner (clkgen bench). At the end of the reset slot the bottom-plate reset is off at least 1.48 ns before the evaluation switches begin to close (ff; 2.25 ns at tt, 3.97 ns at ss; integ2 bench, `signoff sim` on commit 7bfc407, schematic), and D_r falls 3.19 us after the falling clk edge at tt (clkgen bench, same commit).

After rst_n rises, the logic holds both integrators in a clear for 32 lclk edges (1 ms), with the code registers and DAC selects at codes 4 (even) and 3 (odd). The first 24 codes after any clear are not valid. Eight extreme codes (0 or 7) in a row while valid is high start an overload clear of two lclk edges.

## Logic ports

The logic runs in ngspice as a Verilator model behind bridges. Its inputs are lclk, half, rst_n and the fourteen comparator outputs. It drives the 32 DAC selects (eight DAC1 and eight DAC2 selects per path), the clear, both chops and the output stream, each switch select through a kit inverter. The routed logic has 432 cells in 4,018 um2 on sky130hd.

## Rows not met

| row | best figure | reason |
|---|---|---|
| sine_sndr | 75.88 dB at tt, outside CI | met, but not signed off: the record costs 85 CPU minutes and is not in signoff run |
| model against transistors on the sine record (project row) | 1.02 dB at tt, outside CI | met, but not signed off, for the same reason |
| agreement | 1.79 mV at -0.5 V (tt) and +0.5 V (ss), outside CI | met at every level and corner, but not signed off: the transistor runs at -0.5, 0 and +0.5 V run outside CI for their cost |
| model_sfdr (stretch) | 76.26 dBc, model | not analysed yet |
| dc_error with the drawn integ1 | about 13 mV input-referred at tt (loop bench estimate) | fails at tt, ss and ff; the pbt track couples 5.64 fF to tn and 2.10 fF to tp |

The DC transfer below gives the mean of the 256 codes from valid minus the input, for the transistors (schematic; dc_extra runs on commit f6b30f0 at -0.5, 0 and +0.5 V, and the clean-clone run on commit 2d64c69 at -0.2 and +0.2 V) and for the model from the same start. A 256-code mean moves in steps of 0.893 mV, so every point lies within two steps of the input.

![DC transfer error of the transistors and the model](dc-transfer.png)
