# integ1 layout: settling at ss missed on the first extraction

The first drawing of integ1 met DRC and LVS, but the settle bench on its extraction read 0.096 % at ss against the 0.05 % row (0.0129 % at tt, against 0.0032 % and 0.00038 % on the schematic). Three things had changed against the schematic.

- The wiring put 118 to 176 fF on each summing node and output and about 50 fF on each inner node of ota1, where the schematic had estimated 2 to 10 fF.
- The switched plates of the CMFB capacitors (C5, C6) carried about 33 fF of wiring against their own 23 fF. That parasitic is charged to the bias level in phase A and shared with the CMFB node in phase B, so it moves the balance of the loop, and the output common mode before the step fell from 0.866 V to 0.773 V at tt.
- The two halves were not wired alike. The top plates and OTA inputs of one side coupled several femtofarads more to pbt, pat, clr and vcmi than those of the other, so each period integrated a differential error, and y1 stood 106 mV apart at tt before the step. At ss the common mode still moved by about 35 mV while the step was held, and any such imbalance turns part of that into a differential error.

Three changes to the layout script brought the row within its limit. The top-plate and clear switches now stand in the rows of ota1 and the sampling switches below the array, so the summing and output nets are shorter. The CMFB capacitors and the gate resistor stand in the same row as their switches. The channel tracks and trunks stand 1.4 um apart instead of 0.8 um.

| layout | tt error_pct | tt cm_v | ss error_pct | ss cm_v | y1 apart before the step, tt |
|---|---|---|---|---|---|
| first cut | 0.0129 | 0.773 | 0.096 | 0.782 | 106 mV |
| switches and CMFB moved | 0.00045 | 0.835 | 0.061 | 0.831 | 98 mV |
| tracks 1.4 um apart | 0.00042 | 0.824 | 0.032 | 0.822 | 59 mV |

Each row comes from `signoff sim signoff/integ1.toml settle` on the extracted integ1 with the schematics of the blocks around it. The halves are still not wired alike, and the offset of y1 that this leaves has not been measured in the loop.
