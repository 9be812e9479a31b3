# cunning-pair

cunning-pair is the biopotential ADC of a wearable patch chip: a two-path, third-order switched-capacitor delta-sigma modulator in SKY130 on the 1.8 V devices, for one ECG or EEG channel. Its noise transfer function (1 - z^-1)^3 (1 + z^-1) is split by polyphase decomposition into an even and an odd path joined by cross-coupling branches, after "A 10-MHz Bandwidth Two-Path Third-Order ΣΔ Modulator With Cross-Coupling Branches" (Feng et al., Sections II to IV). Each path runs at 16 kHz from the bench clock, so the interleaved output is 32 kS/s and the oversampling ratio is 16 over 1 kHz. Full scale is ±0.8 V differential from references of 1.3 V and 0.5 V.

```
            +------------------ even path (clk high: phase A) ------------------+
 vin ---+-->| integ1 (ota1, Cs, DAC1 8+1 units) -> integ2 (ota2, chopped Cf) -> |--> q_e[6:0]
        |   |            \______________ quantizer (7 comparators) __________/  |
        |   +------------------------------------------------------------------+
        |          ^ y2, DAC2 of the other path       ^ y2, DAC2 of the other path
        |   +------------------ odd path (clk low: phase A) -------------------+
        +-->| integ1 -> integ2 -> quantizer                                     |--> q_o[6:0]
            +------------------------------------------------------------------+
 ladder (thresholds, vcm, vcmi, DAC2 of both paths)    bias (beta multiplier)
 clkgen (phases, strobes, chop, lclk)                  logic (DWA, code registers, clear, valid)
                                                         -> code[2:0], path, valid
```

## Results

RESULTS_TABLE

## Use

Two commands do all the set-up. The first builds the netlists and the logic library, runs the whole modulator at typical and prints its SNDR; the second runs the tests of the measurement scripts.

```
make sine
make test
```

The project needs `signoff`, the sign-off command installed on the machine, and judges the design only by it: `signoff run signoff/cunning_pair.toml` runs every bench at every corner against the locked limits, and only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that all that failed stands in `signoff/pending`. It also needs ngspice with XSPICE and d_cosim, Verilator, xschem, Tcl 8.6 and the sky130A PDK under `$PDK_ROOT`. `.ci/run` installs the Debian packages and builds everything from source.

## Layout of the repository

| folder | contents |
|---|---|
| cells | leaf cells as xschem schematics and their symbols |
| spice | the path and the top, as hand-written SPICE, and the logic wrapper with its bridges |
| rtl | the logic in SystemVerilog, run in ngspice through d_cosim and Verilator |
| benches | ngspice decks, one per bench of the configuration |
| scripts | measurement scripts in Tcl (code stream, mean, window-weighted sine fit, in-band SNDR) and the dc bench |
| signoff | the configuration, the locked limits and the pending list |
| tests | tests of the measurement scripts; tests/cases holds their inputs |
| doc | design review, design failures |
