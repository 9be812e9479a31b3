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

At ss transitions 3, 4 and 5 read -106.5, -8.2 and 108.5 mV against thresholds of -114.3, 0 and 114.3 mV, so the quantizer has a systematic offset of 6 to 8 mV at v there without any mismatch, and the two far decisions lie on the wrong side of those transitions. The static ramp at ss reads 0.064 LSB, so the offset comes with the loop's slots: the first suspect is the preamplifier, slower at ss, whose stored offset has less time to settle before the top plates are released. The cause turned out to be the reset switches in front of it (next section).

## Reset switches at ss

Each slice resets its summing nodes sp and sn to vcmq (about 0.786 V) through Mt_p and Mt_n in the reset slot, and its preamplifier stores its offset on C3 and C4 while M30 and M31 hold ga and gb at vcm, the same level. All four are nfets with their gates driven to vdd. The DAC2 of the other path steps at D2 after each falling edge and reaches the summing nodes through Cc, so the reset switches must clear that step before D_r, where the top plates and the offset storage are released together.

With the inverter-set latch (commit 22e8209, schematic, signoff sim) the failure at ss was smaller but still there: worst transition 0.111 LSB, transitions 3 and 5 at -107.1 and 110.2 mV against -114.3 and 114.3 mV, 9 of 58 codes off Q(v) and 1 of them farther than 0.1 LSB. The static ramp reads 0.049 LSB at ss on the same commit.

### Cause

At ss and 0 C a standard nfet at vcmq has 0.83 V of gate drive against a threshold raised by 0.79 V of source bias, and is barely on. The on-resistance of the candidate switches, with 1 mV across and the gate at the corner's supply (operating point on the kit models, a scratch deck run through signoff sim at each corner):

| device | tt | ss | ff |
|---|---|---|---|
| nfet_01v8 0.42/0.15, as before | 13.0 kOhm | 880 kOhm | 4.8 kOhm |
| nfet_01v8 1/0.15 | 4.4 kOhm | 91 kOhm | 1.9 kOhm |
| nfet_01v8_lvt 0.42/0.15 | 6.5 kOhm | 59 kOhm | 3.8 kOhm |
| nfet_01v8_lvt 1/0.15 | 2.4 kOhm | 15.5 kOhm | 1.5 kOhm |
| pfet_01v8 1/0.15, gate at 0 | 319 kOhm | 1.72 MOhm | 52.5 kOhm |
| pfet_01v8_lvt 1/0.35, gate at 0 | 24.7 kOhm | 45.2 kOhm | 17.3 kOhm |

With 880 kOhm the DAC2 step of the other path is still on the summing nodes at D_r. The design review (section "Review of the corner work and the drawn first integrator", R27) measured it at up to 122 mV on the summing nodes at ss, decaying with a time constant of about 0.4 us, and the preamplifier output, which the step drives off, still 294 mV away when the offset storage released. The coupling capacitors keep that output as offset, so the transitions move with the sign of the last DAC2 step, and the far decisions follow it. The static ramp has no DAC2 step and stays within its row at ss. At tt and ff the same switch is about 70 and 180 times stronger than at ss, and the step settles long before D_r.

### Fix

Mt_p, Mt_n, M30 and M31 are now nfet_01v8_lvt at the same 0.42/0.15. At 59 kOhm and about 125 fF on each summing node (three 25 fF units and the preamplifier input, from alpha of about 0.6) the reset settles with an estimated time constant of 7 ns, against about 2 us from the DAC2 step to D_r. All four switches at 1/0.15 (15.5 kOhm at ss) were also run at ss, in a copy of the working tree, and read 0.047 LSB with 5 codes off Q(v), against 0.040 LSB and 2 at the minimum width, so the wider switch gained nothing. The minimum width keeps small the channel charge and clock feedthrough that the summing nodes store when rstt falls, and leaves the load on rstt and rst as it was. A transmission gate was not used, because a pfet at vcmq is weaker still at ss (table above) and the slice has no complement of rstt.

### Results

quantizer_clocked on the schematic through signoff sim, at trtol 7. CPU minutes are user and system time of the whole signoff sim call on a machine shared with two other workers (load about 7 on 8 cores).

| circuit | corner | codes | worst transition | off Q(v) | farther than 0.1 LSB | CPU minutes |
|---|---|---|---|---|---|---|
| standard switches (22e8209) | tt | 8 | 0.036 LSB | 1 | 0 | 14.4 |
| standard switches (22e8209) | ss | 8 | 0.111 LSB | 9 | 1 | 13.8 |
| standard switches (22e8209) | ff | 8 | 0.047 LSB | 2 | 0 | 13.2 |
| lvt switches (d2ccf32) | tt | 8 | 0.041 LSB | 3 | 0 | 15.6 |
| lvt switches (d2ccf32) | ss | 8 | 0.040 LSB | 2 | 0 | 13.1 |
| lvt switches (d2ccf32) | ff | 8 | 0.045 LSB | 3 | 0 | 14.7 |

The ss run with the lvt switches was made in a copy of the working tree whose netlists equal those of d2ccf32 apart from their path comments. At ss with the lvt switches the transitions read -343.6, -228.8, -114.5, 4.4, 114.2, 224.0 and 342.9 mV against thresholds 114.3 mV apart.

The rows that read the offset storage and the static transfer, on the same commits:

| row (bench, corner) | standard switches (22e8209) | lvt switches (d2ccf32) |
|---|---|---|
| comparator_offset (comparator_summing, tt, 20 samples) | 4.63 mV sigma, 55.2 CPU min | 4.50 mV sigma, 58.1 CPU min |
| preamp_hysteresis (preamp, tt, 20 samples) | 0.0002 mV, 1.3 CPU min | 0.0001 mV, 1.3 CPU min |
| quantizer_transitions (quantizer, tt) | 0.064 LSB, 16.1 CPU min | not run |
| quantizer_transitions (quantizer, ss) | 0.049 LSB, 17.7 CPU min | 0.064 LSB, 15.4 CPU min |

The static ramp moves v in steps of 3.125 mV, so it places a transition to within about 1.6 mV. At ss the lvt switches move transitions 2 and 6 one step outward (-235.9 and 235.9 mV against -232.8 and 232.8 mV, thresholds at 228.6 mV), which is the whole change of the row. The quantizer testbench at tt has not been run on the lvt switches, because that run was stopped before it finished.
