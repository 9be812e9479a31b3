# integ1 layout: offset from the top-plate switch line

With the extracted integ1 in both paths, every y1 step of the loop bench at tt misses its loop equation by +6.25 mV on average (spread 5.2 to 7.2 mV), against -0.25 mV on the schematic. The loop holds the mean step at zero, so the mean of L(c) moves away from the input by twice that, an input-referred offset of about 13 mV. That is an estimate from the loop bench at +0.3 V. No dc bench was run on the extraction, but the shift alone exceeds the specification's 8 mV for dc_error, where the schematic reads 1.79 mV at tt. The same error, integrated over the periods between the clear and the step, is most of the 48 to 59 mV by which y1 of the extracted integrator stands apart before the step in the settle benches.

| integ1 netlist | mean y1 step error, even / odd path | worst y1 step error | run |
|---|---|---|---|
| schematic | -0.25 / -0.26 mV | 0.49 mV | `signoff sim signoff/cunning_pair.toml loop --corner tt` |
| extracted | +6.23 / +6.28 mV | 7.21 mV | the same bench on a scratch configuration that gives integ1 its layout |

## Cause

The top-plate switch line pbt couples 2.10 fF to tp but 5.64 fF to tn in the extraction. The top plates float from the opening of pat at D1 until pbt closes them onto the OTA inputs at D3, so the charge that the pbt edge puts on each of them ends up on Ci. The rising edge of pbt reaches Ci with its whole 1.8 V, and its falling edge takes back about 0.4 V before the switch opens, so about 1.4 V counts. The difference is then 5.0 fC a period, or 6.2 mV on the 0.8 pF of Ci. pat adds 0.4 fC the other way (2.14 against 2.41 fF), which gives 5.7 mV in all against 6.5 mV measured. The other phase lines couple to the top plates by less than 0.1 fF, and the DAC1 selects not at all.

The coupling comes from the channel above the switch row. Its metal3 tracks follow the order of the pins in that row, which puts pbt between sn and tn, directly beside the tn track, while the tp track lies four places away, between o_sn and vcmi.

## Fix

Not made. The tracks of that channel must give pbt the same neighbours on the tp and tn sides (for example tp, pbt, tn in that order, or a vss track between pbt and each top plate), so that the two couplings agree within about 0.4 fF (under 1.5 mV input-referred). The extraction must then be checked again by DRC, LVS and the settle benches of both configurations.

## In the documents

The datasheet, the README's results table and the dc_error reason in signoff/pending gave dc_error as met at tt and ss from runs on the schematic integ1, without saying that the drawn integ1 misses the row. They now say that dc_error is met with the schematic integ1 and fails with the drawn integ1 at tt, ss and ff, with the loop bench estimate of about 13 mV input-referred at tt as the figure.
