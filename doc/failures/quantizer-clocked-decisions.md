# Quantizer: wrong decisions in the clocked testbench

The quantizer_clocked testbench, which no row reads yet (the quantizer rows still read the static ramp), runs the even-path quantizer as the loop does. The clock generator drives it at 16 kHz, y1, y2 and y2x come from 3 kΩ sources that move in their own phases (y2 in phase A, y1 and y2x in phase B), and the odd DAC2 node comes from the ladder mux with a new code at D2 after each falling edge. y2 and y2x are drawn within ±0.4 V with a fixed seed, and y1 and the DAC2 code are chosen so that v visits every threshold at 0.015, 0.06, 0.105 and 0.15 LSB on each side, in 58 decisions from -0.5 to +0.5 V. Each code is compared with Q(v), with v read at the quantizer's own ports.

| solver settings | corner | codes off Q(v) | of them farther than 0.1 LSB | worst transition error | CPU |
|---|---|---|---|---|---|
| Gear, reltol 3e-3, bypass, trtol 1 | tt | 9 of 58 | 1 | 0.99 LSB | 20 min |
| Gear, reltol 3e-3, bypass, trtol 1 | ss | 15 of 58 | 1 | 0.13 LSB | 22 min |
| trapezoidal, reltol 3e-3, bypass, trtol 7 | tt | 28 of 56 | 15 | 5.9 LSB | 5.2 min |
| trapezoidal, reltol 3e-3, bypass, trtol 7 | ss | 17 of 56 | 10 | 7.3 LSB | 4.5 min |
| trapezoidal, reltol 3e-3, bypass, trtol 7 | ff | 32 of 56 | 18 | 7.1 LSB | 4.4 min |

The trapezoidal runs used an earlier sweep of 56 decisions that slowed down near each threshold. CPU times were taken on a shared machine under a load of about 8, where a comparator run took 6.5 min against 3.4 min under a lighter load.

At the Gear settings and tt, comparator 6 decided low with v 0.99 LSB above its threshold, and comparator 4 decided high 0.10 LSB below its threshold and low 0.06 LSB above it. The other transitions at tt sit up to 0.1 LSB above their thresholds, and at ss all seven sit 0.06 to 0.15 LSB above them. Note that wrong_far counts codes, so a single wrong comparator with v close to another threshold (the 0.99 LSB error at tt) shows only in worst_error_lsb.

At the trapezoidal settings the summing nodes rang by ±4 mV from one time point to the next after D1, and the strobe and lclk lines by ±10 mV. A comparator with +8 mV at its input (0.45 LSB at v) went high within the strobe and fell back 25 ns later, and the ladder taps read up to 5 mV off. Ten decisions of the same kind at Gear, reltol 1e-4 without bypass and with a 0.2 µs maximum step were all right.

Not fixed yet.

## With the reworked comparator

The testbench now runs at trtol 7, the tolerance that the whole-circuit decks set with xtrtol, and three rows read it at every corner: quantizer_clocked_codes, quantizer_clocked_transitions and quantizer_wrong_far. On the reworked comparator (commit ed5bb40, schematic, signoff sim):

| corner | codes | worst transition | off Q(v) | farther than 0.1 LSB |
|---|---|---|---|---|
| tt | 8 | 0.044 LSB | 5 | 0 |
| ss | 8 | 0.151 LSB | 10 | 2 |
| ff | 8 | 0.044 LSB | 6 | 0 |

At ss transitions 3, 4 and 5 read -106.5, -8.2 and 108.5 mV against thresholds of -114.3, 0 and 114.3 mV, so the quantizer has a systematic offset of 6 to 8 mV at v there without any mismatch, and the two far decisions lie on the wrong side of those transitions. The static ramp at ss reads 0.064 LSB, so the offset comes with the loop's slots: the first suspect is the preamplifier, slower at ss, whose stored offset has less time to settle before the top plates are released. Not fixed yet.

## Cause and fix at ss

The top-plate reset switches of each slice (Mt_p, Mt_n) and the preamplifier's auto-zero switches were standard nfets of 0.42/0.15 um at vcmq, about 0.79 V, with the gate at the supply. At ss and 0 C they read about 0.9 Mohm against 12.7 kohm at tt, so the kick that a DAC2 step of the other path gives the summing nodes was still there when the offset storage released at D_r, and the coupling capacitors kept it as offset. Every wrong decision followed its sign. The switches are now minimum nfet_01v8_lvt devices. With them the quantizer_clocked bench reads 0.041, 0.040 and 0.045 LSB at tt, ss and ff with no decision far from Q(v), where the same bench with the standard switches and the rebuilt latch read 0.036, 0.111 and 0.047 LSB and one far decision at ss (`signoff sim`, schematic, commits d2ccf32 and 22e8209). With the lvt switches comparator_offset reads 4.50 mV sigma over its 20 samples at tt (4.63 mV with the standard switches and the rebuilt latch), and preamp_hysteresis 0.0001 mV.
