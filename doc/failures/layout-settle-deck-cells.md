# integ1 layout: the extracted settling row is not counted

`signoff sim signoff/integ1.toml settle` read 0.00042 %, 0.032 % and 0.00065 % at tt, ss and ff on the extracted integ1, but the clean-clone run of `signoff run signoff/integ1.toml` on commit 539487b failed the row with "bias, clkgen, ladder, integ2 has no layout yet; met on the schematic". For a configuration of kind analog the row counts only where every block of its bench is laid out, and benches/settle.sp takes the phases from the clock generator, the bias from the bias cell, vcm and vcmi from the ladder and its load from integ2, all as schematics. DRC, LVS, the extraction and the planted layout fault passed in the same run.

## Fix

signoff/integ1.toml now runs its settle bench on benches/integ1_settle.sp, which holds integ1 alone between bench sources. The project configuration keeps benches/settle.sp. The step, the clear and the readings are those of benches/settle.sp, so the step is 0.68 V differential after the OTA's common-mode loop has settled and both readings share one history. The blocks around integ1 are replaced as follows.

| block | in the bench |
|---|---|
| clkgen | pulse sources for pa, pab, pat, pb, pbb and pbt with 1 ns edges through 5 kohm, at D1, D2 and D3 of 426, 683 and 942 ns after the clock edge |
| bias | 100 nA from a bench current source through a kit nfet_01v8 mirror (W 1.6, L 8, as the bias block's outputs) |
| ladder | 14 kit res_high_po segments (W 0.69, L 241) between vrefp and vrefn, each reference with 100 ohm source resistance, tap 7 as vcm and tap 3 as vcmi |
| integ2 and quantizer | integ2's C1 (MIM, 9.85 um square) a side with its switches, on y1 in phase B and on DAC2 code 3 (tap 6 and tap 8) in phase A, and seven 3.4 um square MIM summing capacitors a side from y1 to vcm |

The ss edge times are used at every corner. Their D3 is the latest, so phase B is shortest (30.73 us, against 30.79 us at tt and 30.82 us at ff). The 5 kohm lies between the pull-down and pull-up resistance of a kit inv_1 at ss (about 2.5 and 8 kohm from its 10 to 90 % edges into 200 fF, one ngspice run).

## Results

| corner | error_pct, extracted | cm_v, extracted | y1 apart before the step, extracted | error_pct, schematic | cm_v, schematic |
|---|---|---|---|---|---|
| tt | 0.00049 | 0.809 V | 48 mV | 0.00019 | 0.867 V |
| ss | 0.035 | 0.807 V | 39 mV | 0.0027 | 0.863 V |
| ff | 0.00060 | 0.812 V | 57 mV | 0.00045 | 0.869 V |

The extracted figures come from `signoff sim signoff/integ1.toml settle` at each corner and again, unchanged, from one `signoff run signoff/integ1.toml`, which ended SIGNOFF PASS with DRC, LVS, the extraction, the settling row and the planted fault passed. The schematic figures come from `signoff sim` with `--schematic` on a scratch copy of the configuration. On the schematic at ss, benches/settle.sp with the clock generator and the other blocks reads 0.0031 %, against 0.0027 % in the new bench. On the extraction the new bench reads 0.035 % at ss against 0.032 % in benches/settle.sp, with the output common mode 15 mV lower. An extracted run takes about 40 s instead of 10 to 15 minutes.

signoff notes that the bench holds 40 kit devices that are in no layout (the ladder, the mirror, C1 with its switches and the summing capacitors). They stand for the blocks around integ1 and are not part of it.
