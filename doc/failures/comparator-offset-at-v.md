# Comparator: offset referred to v over its budget

The comparator_summing testbench measures the offset through the summing network as the loop uses it. The even quantizer is clocked by the clock generator at 16 kHz with every loop term held at zero, and a successive approximation of seven steps on the threshold pins of each comparator finds the threshold at which that comparator changes its decision, to within 0.4 mV at v. A mismatch sample therefore gives seven offsets, and the comparator_offset row reads the σ of comparator 4 over 20 samples at tt against 6 mV. α is measured on comparator 4 from the first step of its threshold.

## Cause

In the first cut the preamplifier drove the StrongARM directly, so its whole offset reached the decision. The input-referred σ was 1.55 mV, of which the 6 µm by 2.5 µm pair gave 1.23 mV, and the pair's input capacitance (about 96 fF per side) held α at 0.44. σ at v = 3 σ_in / α was 9.7 mV for comparator 4 over 20 samples, and the largest offset was 30.3 mV.

## Offset storage

The preamplifier offset is stored on two coupling capacitors (C3 and C4, 5 µm by 5 µm MIM) between the preamplifier outputs and the StrongARM inputs. While rst is asserted the top plates sit at vcmq, M30 and M31 hold the StrongARM inputs at vcmq, and the capacitors charge to the preamplifier's amplified offset. When rst falls, the StrongARM sees only the change of the preamplifier outputs, attenuated by about 0.7 by its own gate capacitance. What is left is the StrongARM offset divided by that gain and the charge mismatch of M30 and M31. The comparator has two inputs for this, az (driven by rst) and vcm (driven by vcmq).

Because the pair offset is stored, the pair is 3 µm by 3 µm, which raises α to about 0.6 with the 25 fF units unchanged, so the OTA loads are as before. The StrongARM pair, which no longer loads the summing node, is 4 µm by 0.5 µm. M29 in parallel with M3 switches the preamplifier tail on rst as well as on en, so the preamplifier is biased through the whole period except the 0.2 µs from D1 to D2 after the strobe.

## Preamplifier loads

The loads are diode-connected pfets with a cross-coupled pair in parallel, which raises the gain to G0 / (1 - r) where r is the cross-coupled current over the diode current at equal bias. The first attempt used a 1 µm diode and a 0.6 µm cross-coupled device, both 8 µm long. In the kit a narrow pfet carries more current per width than a wide one, and at the same gate and drain voltages the 0.6 µm device carried 0.96 to 1.9 times the current of the 1 µm device (source-gate voltage from 0.9 down to 0.5 V), so r was close to one. Over 140 preamplifiers with mismatch the gain ranged from 11.6 to 25, and 2.15 µs after an input of 0.15 V was released the outputs were still 0.5 to 0.68 V apart. The static quantizer testbench, whose reset slot is 2.15 µs, then read 0.24 LSB.

The loads are now ten equal units of 0.42 µm by 8 µm: three diode units and two cross-coupled units on each side, so r is 2/3 by count and does not depend on the width effect. The gain is about 7.6, and the tail (M4, 1.5 µm) is about 100 nA, the budget of one preamplifier.

## StrongARM regeneration

With the StrongARM inputs floating on C3 and C4, the regeneration took a few nanoseconds and the solver crossed it in one step at trtol 7, the tolerance of the signoff benches and of the whole-circuit runs (xtrtol 7). In the quantizer deck run on the loads of commit 9ab463f, which has no C5 and C6, comparators 5 and 6 decided against 225 mV and 27 mV at their latch inputs in the same strobe, and the worst transition read 0.154 LSB. At trtol 1 the same deck read 0.064 LSB, and with reltol 1e-4 every decision followed its input, so the errors were numerical. C5 and C6 (3 µm by 3 µm MIM) now load the StrongARM outputs oa and ob, and a window of 96 decisions around transitions 5 to 7 made no wrong decision at trtol 7. In a single-comparator deck with 5 mV at the comparator input, oa crosses half the supply 44 ns after the strobe at tt and at ss (18 ns without C5 and C6), well within the strobe.

## Results

All figures are from the schematic. Runs are `signoff sim` at the named corner.

| row or quantity | figure | run |
|---|---|---|
| quantizer_codes, tt, ss and ff | 8 | quantizer, commit da41360 |
| quantizer_transitions, tt | 0.064 LSB | quantizer, tt, commit da41360 |
| quantizer_transitions, ss | 0.064 LSB | quantizer, ss, commit da41360 |
| quantizer_transitions, ff | 0.049 LSB | quantizer, ff, commit da41360 |
| preamp_hysteresis over 20 samples (140 preamplifiers) | 0.0001 mV at most | preamp, tt, commit da41360 |
| preamplifier gain over the same 140 | 6.57 to 9.64 | preamp, tt, commit da41360 |
| comparator_offset, seeds 1 and 2 only | 2.07 mV | comparator_summing, tt, commit da41360 |
| σ at v of all seven comparators, 2 samples (14 offsets) | 5.7 mV | same runs |
| largest offset at v | 17.6 mV (comparator 5, seed 1) | same runs |
| α, comparator 4 | 0.615 and 0.620 | same runs |

Seeds 1 and 2 were each run twice, in two comparator_summing runs of two samples with separate build folders, and every one of the seven offsets and α came out equal to ten digits. The first attempt had given -12.4 mV and then 1.1 mV for comparator 2 of seed 3, most likely through the numerical decisions described above.

The supply current of the comparator_summing testbench without mismatch (clock generator, bias and the seven comparators of the even quantizer), averaged over one period from 92.5 µs, is 1.37 µA, against 1.61 µA for the first attempt with its 2 µm tail, which was measured before the clock generator's D1 to D3 gaps were widened. The preamplifier tail of comparator 4 averages 104 nA over that period and its StrongARM tail 1.7 nA. This run was made from the comparator_summing deck of commit da41360 with mismatch off and a shorter stop time.

The loop testbench at tt on the same commit made 71 decisions, none of them off Q(v), and the integrator steps followed the loop equations within 0.52 mV (y1) and 0.64 mV rms (y2, worst step 1.49 mV). It took 240 timepoints per path period and 30.7 CPU minutes. With the first-cut comparator the same testbench had 3 decisions off Q(v), one of them 0.32 LSB from its threshold.

The offsets are not Gaussian. Ten of the 14 lie within 1.1 mV of zero, and four lie between 4 and 17.6 mV. With the gain lowered from about 16 to 7.6, the StrongARM offset (about 5.7 mV σ at its inputs, from the first attempt's figures) is no longer small after division. Its latch devices M12 to M15 are 1 µm by 0.15 µm, and they are the first to grow if the 20-sample figure misses.

## Twenty samples

The 20-sample row was run at commit 539487b's settings: 5.24 mV sigma at v for comparator 4 at tt, against 6 mV, so the row is met. The offsets are not Gaussian. Most lie within 3.5 mV, and samples 5 and 6 read -10.1 and -12.4 mV. The spread over all seven comparators is 3.95 to 7.74 mV sigma a comparator, so the StrongARM latch devices (1 um by 0.15 um) remain the first to grow if the margin is needed.

The first 20-sample run, at reltol 1e-4 without bypass and at trtol 1, cost about 9.5 CPU minutes a sample, and 8 of its samples ran into the 30-minute limit on a loaded machine. With the MIM units on the StrongARM outputs the truncation-error test follows the regeneration, so the bench now runs at reltol 1e-3 with bypass and trtol 7, about a third of the cost. Seeds 1 to 8 at both settings agreed within 0.9 mV (2.62 against 1.82 mV at seed 1, -10.12 against -9.24 mV at seed 5, the others within 0.7 mV), against a search resolution of 0.4 mV.

comparator_summing has not been run at ss or ff, since the row is rated at tt.
