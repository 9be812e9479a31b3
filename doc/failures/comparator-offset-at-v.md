# Comparator: offset referred to v over its budget

The comparator_summing testbench, which no row reads yet (the comparator_offset row still reads the comparator input behind 10 kΩ), measures the offset through the summing network as the loop uses it. The even quantizer is clocked by the clock generator at 16 kHz with every loop term held at zero, and a successive approximation of seven steps on the threshold pins of each comparator finds the threshold at which that comparator changes its decision, to within 0.4 mV at v. A mismatch sample therefore gives seven offsets, and the row reads comparator 4. The testbench runs at Gear with reltol 1e-4 and no bypass, because at the signoff default of reltol 1e-3 a comparator without mismatch changed its decision at -6.5 mV at v instead of 0.1 mV. On one sample, reltol 1e-4 and 1e-5 agreed within 0.4 mV on six comparators and within 1.7 mV on the seventh.

Results at tt over 20 samples (seeds 1 to 20):

| quantity | value |
|---|---|
| σ at v, comparator 4 (the row's figure) | 9.7 mV |
| σ at v, all seven comparators (140 offsets) | 10.6 mV |
| mean at v, all seven comparators | -0.9 mV |
| largest offset at v | 30.3 mV |
| α, mean and range over the samples | 0.44, 0.35 to 0.47 |
| σ at the comparator input (σ α/3) | 1.55 mV |

The budget is σ ≤ 6 mV at v, so comparator 4 is 62 % over it and the pooled figure 76 % over it. The input-referred σ agrees with the 1.48 mV that the earlier testbench measured behind 10 kΩ, so the shortfall is α, not a new error source. Note that α spreads by more than the capacitor mismatch (0.13 % per unit) can explain, so part of the comparator input capacitance depends on the mismatch of the preamplifier.

## Sizing estimate

The kit's threshold mismatch for nfet_01v8 is 3.36 mV·µm per device, so the 6 µm by 2.5 µm pair alone gives 1.23 mV of the 1.55 mV at the input, and the preamplifier loads, the StrongARM and the top-plate switches give the rest (about 0.95 mV in quadrature). The estimate below assumes that every comparator device is scaled with the pair by the same area factor, so the input offset falls with the square root of the pair area while the input capacitance (96 fF per side today, from α) grows with it. σ at v = 3 σ_in/α is then lowest where the input capacitance equals the three units (α = 0.5). The y2 load is per side: 7 own A units, the other path's 14 B and C units, C2 (0.2 pF) and 15 fF of route.

| pair area (µm²) | unit C (fF) | α | σ at input (mV) | σ at v (mV) | y2 load (pF) | y1 load (pF) |
|---|---|---|---|---|---|---|
| 15 | 25 | 0.44 | 1.55 | 10.6 | 0.74 | 0.38 |
| 15 | 46 | 0.59 | 1.55 | 7.9 | 1.18 | 0.53 |
| 28 | 75 | 0.56 | 1.14 | 6.1 | 1.79 | 0.73 |
| 36 | 77 | 0.50 | 1.00 | 6.0 | 1.83 | 0.75 |
| 37 | 100 | 0.56 | 0.99 | 5.3 | 2.31 | 0.91 |
| 52 | 110 | 0.50 | 0.83 | 5.0 | 2.53 | 0.98 |

Units of about 77 fF with a 36 µm² pair just reach 6 mV, and the 28 µm² pair with 75 fF units misses it by 0.1 mV. A 20-sample σ scatters by about 16 %, so passing the row reliably needs about 5 mV, which takes 110 fF units, a 52 µm² pair and 2.5 pF on y2 (3.6 times the load that ota2 was sized for). If instead only the pair grows and the rest of the comparator stays as it is, the 0.95 mV remainder sets a floor of 4.8 mV at v even at α = 0.6, and the cheapest way to 6 mV is to keep today's pair and raise α to 0.78 with 110 fF units (2.5 pF on y2). Both routes load y2 far beyond the first cut, whereas auto-zeroing the preamplifier in the reset slot, where it is already biased with its inputs at vcmq, leaves the units as they are.

Not fixed yet.
