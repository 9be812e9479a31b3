# Comparator: offset referred to v over its budget

The comparator_summing testbench measures the offset through the summing network as the loop uses it. The even quantizer is clocked by the clock generator at 16 kHz with every loop term held at zero, and a successive approximation of seven steps on the threshold pins of each comparator finds the threshold at which that comparator changes its decision, to within 0.4 mV at v. A mismatch sample therefore gives seven offsets, and the comparator_offset row reads the σ of comparator 4 over 20 samples at tt against 6 mV. α is measured on comparator 4 from the first step of its threshold.

## Cause

In the first cut the preamplifier drove the StrongARM directly, so its whole offset reached the decision. The input-referred σ was 1.55 mV, of which the 6 µm by 2.5 µm pair gave 1.23 mV, and the pair's input capacitance (about 96 fF per side) held α at 0.44. σ at v = 3 σ_in / α was 9.7 mV for comparator 4 over 20 samples, and the largest offset was 30.3 mV.

## Fix

The preamplifier offset is now stored on two coupling capacitors (C3 and C4, 5 µm by 5 µm MIM) between the preamplifier outputs and the StrongARM inputs. While rst is asserted the top plates sit at vcmq, M30 and M31 hold the StrongARM inputs at vcmq, and the capacitors charge to the preamplifier's amplified offset. When rst falls, the StrongARM sees only the change of the preamplifier outputs. What is left is the StrongARM offset divided by the preamplifier gain (about 14) and the charge mismatch of M30 and M31. The comparator has two new inputs for this, az (driven by rst) and vcm (driven by vcmq).

Because the pair offset is stored, the pair was reduced to 3 µm by 3 µm, which raises α to about 0.58 with the 25 fF units unchanged, so the OTA loads are as before. The StrongARM pair, which no longer loads the summing node, was widened to 4 µm by 0.5 µm.

The preamplifier must be settled while the capacitors charge, so M29 in parallel with M3 also switches its tail on rst. The tail is then on for the whole period except the 0.2 µs from D1 to D2 after the strobe. The first-cut tail drew about 440 nA (measured from the supply in the comparator_summing testbench, far above the 100 nA that the quantizer schematic states), so M4 was narrowed from 5 µm to 2 µm for about 140 nA, and the average current falls although the on-time doubles.

The testbench now runs with trtol = 1, as the whole-circuit runs do. At the default of 7, one accepted step swapped a fully regenerated StrongARM just before the strobe fell, and a comparator without mismatch read 35 mV at v.

## Results

Results at tt over 20 samples (seeds 1 to 20), with the first cut for comparison:

| quantity | first cut | offset storage |
|---|---|---|
| σ at v, comparator 4 (the row's figure) | 9.7 mV | 1.74 mV |
| mean and largest at v, comparator 4 | | 0.56 mV, -4.86 mV |
| σ at v, all seven comparators (140 offsets) | 10.6 mV | 2.67 mV |
| mean at v, all seven comparators | -0.9 mV | -0.38 mV |
| largest offset at v | 30.3 mV | -13.9 mV (comparator 1, seed 6) |
| α, mean and range over the samples | 0.44, 0.35 to 0.47 | 0.58, 0.52 to 0.66 |
| σ at the comparator input, comparator 4 (σ α/3) | 1.55 mV | 0.32 mV |

The static quantizer testbench without mismatch sees all 8 codes, but its worst transition is 0.24 LSB (transition 1 at -370 mV against -343 mV), against 0.1 LSB. With the 5 µm tail (about 440 nA) and otherwise the same comparator it read 0.037 LSB, so the slower preamplifier does not recover within the 2.15 µs reset slot of that testbench, which is much shorter than the 33 µs slot of the clock generator. Either the tail returns to 5 µm, which draws 1.53 µA more than the first cut over the seven comparators (measured as below, about 220 nA each), or the testbench gets a reset slot as long as the clock generator's.

The supply current of the comparator_summing testbench without mismatch (clock generator, bias and the seven comparators of the even quantizer), averaged over one period from 92.5 µs, fell from 2.14 µA to 1.61 µA, so one comparator draws about 76 nA less on average.

The offsets are not Gaussian. Most comparators land within one or two steps of the search (0.4 or 1.1 mV at v), and a few of the 140 lie between 7 and 14 mV, all of them negative. The testbench is also not repeatable at that level: seed 3, run once more with a longer list of saved vectors and nothing else changed, gave 1.1 mV instead of -12.4 mV for comparator 2 and -2.6 mV instead of -0.4 mV for comparator 4 (α 0.5759 against 0.5753). A decision that depends on the earlier ones would do this, for example a preamplifier that is bistable in some mismatch samples, since its cross-coupled loads give more positive feedback at the lower tail current (small-signal gain 14.6 at zero input and 19.6 at 5 mV with the 2 µm tail). This has not been checked.

## Not done

Only tt was run, as the row asks. The 20-sample figures above are for the 2 µm tail, and no mismatch run was made with the 5 µm tail. The StrongARM inputs now rest at vcmq instead of the preamplifier output level, and its decision time at ss, 1.62 V and 0 C against D_s has not been checked again. The clocked quantizer, the loop, dc, power and sine_record runs have not been repeated with the new comparator.
