# Loop at ff: bistable stages flipped by long solver steps

At ff the loop bench (+0.3 V, 3.4 ms) found integrator steps far off the loop equations, and both dc runs at ff ended in an overload clear. Two bistable circuits changed state within single long solver steps at the end of the reset slot (D_r): the Schmitt trigger of the D_r delay, which flipped early and back and so gave the logic an extra lclk edge, and the SR latches of the comparators, which swapped a held decision after the logic had taken it. Neither is physical. The D_r delay now ends in a stage without hysteresis, and the SR latch is held by keepers too weak to swap it within one step.

## What the runs show

All runs in this note are on the schematic at ff, with the loop bench deck at +0.3 V and extra saves (clock generator nodes, slot lines, three even comparators and both second integrators), unless a run is named otherwise. The unchanged circuit is that of commit f87126d.

| observation | run |
|---|---|
| The D_r Schmitt trigger output cr rose and fell back within one pass of its ramp three times (after the rising edges at 2140, 2452.5 and 2702.5 us). After the edge at 2140 us a 376 ns step ended with cr at 1.67 V while the ramp rr stood at 0.92 V, inside the trigger's hysteresis (it flipped at 0.73 V later in the same half period), and 36 ns later cr was back at 0.10 V. | unchanged circuit, 3.4 ms |
| lclk is the exclusive OR of c2 and cr, so it fell and rose again, and the logic took a second rising lclk edge with half high. chop_e toggled a second time and the even code register shifted again. In the next even step y2 came out with the wrong sign (-0.150 V against v[n-1] = 0.159 V) and y1 was off by one DAC1 unit (-114 mV), and the overload followed from the later glitches. | same run |
| At 1579.62 us, 2.1 us after the even decision at 1577.50 us, qe5 rose from 0 to 1.78 V and its complement fell from 1.98 to 0.07 V within one 374 ns step, the step in which cr switched. The strobe was low, both StrongARM outputs stayed at the supply, and the comparator's other nodes, vcmq and vbn did not move. The logic had taken code 4 at lclk, DAC1 used 4, and the loop bench, which reads the codes 5 us after the edge, read 5. | same run |
| The loop bench figures of the unchanged circuit: 71 decisions, 4 off Q(v), 1 farther than 0.1 LSB (0.416 LSB), y1 error 793.36 mV, y2 error 337.44 mV rms (worst 1.83 V), 239.9 time points per path period, 32.6 CPU minutes. | same run |
| The cr edge fell inside one step longer than 100 ns in 45 of 112 half periods (up to 421 ns), so the switch of cr and the whole reset-slot stagger (top plates, bottom plates, evaluation) were solved in that one step. | same run |

The earlier readings in this note (a DAC1 level of the newest code, y2 off by -485 mV at 1.765 ms on commit ed5bb40) are the same two faults: an extra lclk edge shifts the code register, so DAC1 takes the newest code, and toggles the chop, so y2 changes sign.

## Cause

Both stages have two stable states over a range of their inputs: the Schmitt trigger while its input is inside the hysteresis, and the SR latch whenever the strobe is low. In a time step of a few hundred nanoseconds the capacitances on their nodes no longer hold them, because C/h of a 50 fF node at 374 ns is about 0.13 uS against tens of microsiemens in the devices, so the step is solved almost as an operating point and Newton can settle in either state. With the trtol of 7 that the whole-circuit decks set (xtrtol), the truncation-error test accepts such a jump. The quiet stretch before D_r lets the step grow to several hundred nanoseconds, and at ff the D_r ramp spends 0.3 to 0.5 us inside the trigger's hysteresis, which is why the faults came at the end of the reset slot. The second starved stage tried in the clock generator for simulation cost (see the note on whole-circuit runs) showed the same late latch flips at tt for the same reason.

## Fix

| cell | change |
|---|---|
| clkgen | The D_r Schmitt trigger is replaced by a second starved stage (long switches, pfet 0.42/1 and nfet 1.26/1, limited to about 2 and 3 uA) and two kit inverters. Its output is a single-valued function of rr, so no step can flip it early. D1 to D3 and D_s keep their Schmitt triggers, whose short ramps cross the hysteresis while the solver is still taking steps of tens of nanoseconds after the clock edge. No extra edge of c1, c2, c3 or the strobes was seen in any run. |
| comparator | The SR latch is set and reset through two inverters from the StrongARM outputs (q rises exactly when qb falls) and held by a cross-coupled keeper pair whose current is limited to about 25 nA by a pfet and an nfet mirrored from vbn. Within a step of 0.4 us the keepers can move the 50 fF outputs by at most 0.2 V, so the held state is the only solution of the step, and they still hold the outputs at about ten times the leakage of the set devices at ff and 70 C. A first version drove q from oa directly and qb through one inverter, so a StrongARM output that only dipped to mid-supply left q and qb both high for the keepers to resolve over microseconds. |

The latch bias adds about 28 nA a comparator at tt (0.4 uA for 14 comparators), and the D_r stage draws about 10 nA on average against about 130 nA for the trigger it replaces. D_r moves earlier, most after the falling edge, because the stage has one threshold (about 0.65 V at tt) where the trigger had two. The clkgen testbench reads D_r at 2.63, 2.84 and 2.25 us after the rising edge and 1.57, 1.64 and 1.75 us after the falling edge at tt, ss and ff, and pre_lead, the time from D3 to D_r after the falling edge, at 0.74, 0.76 and 0.97 us against its floor of 0.5 us (1.715 us at tt with the trigger).

## Results

Whole-circuit runs on the schematic at ff with extra saves (the loop bench deck, figures computed by the loop bench's own procedures):

| circuit | decisions | off Q(v) | farther than 0.1 LSB | y1 error | y2 error rms (worst) | time points per path period | CPU minutes |
|---|---|---|---|---|---|---|---|
| unchanged | 71 | 4 | 1 (0.416 LSB) | 793.36 mV | 337.44 mV (1828 mV) | 239.9 | 32.6 |
| first latch version, D_r trigger unchanged | 71 | 2 | 0 (worst 0.004 LSB) | 6.10 mV | 0.63 mV (1.34 mV) | 234.7 | 34.7 |
| both changes | 71 | 3 | 0 (worst 0.029 LSB) | 5.57 mV | 0.63 mV (1.31 mV) | 231.1 | 31.9 |

The run with the first latch version still showed one D_r glitch, during the clear after reset, where it did no harm. With both changes every half period had exactly one lclk edge and one edge of each chop, and no held decision changed after its strobe. The D_r edge still falls inside long steps (82 of 106 edges in steps over 100 ns, up to 395 ns), which is now harmless, but it makes D_r vary by up to one step: 1.87 to 2.23 us after the rising edges and 1.33 to 1.51 us after the falling edges in that run.

The loop bench itself, `signoff sim signoff/cunning_pair.toml loop` at commit c9b7f60 (schematic):

| corner | decisions | off Q(v) | farther than 0.1 LSB | y1_error_mv | y2_error_mv (worst) | time points per path period | CPU minutes |
|---|---|---|---|---|---|---|---|
| ff | 71 | 3 | 0 (worst 0.029 LSB) | 5.57 | 0.63 (1.31) | 231.1 | 28.5 |
| tt | 71 | 2 | 0 (worst 0.013 LSB) | 0.44 | 0.70 (1.29) | 236.6 | 32.3 |

The ff run repeats the diagnostic run with both changes exactly. The power bench at tt reads 10.84 uW (10.18 uW before), of which the quantizers draw 2.20 uA and the clock generator 0.30 uA.

## Block benches on this circuit

The block benches were run on commit 22e8209 (schematic, `signoff sim` at each corner, one ngspice thread). CPU minutes are user and system time of the whole call, on a machine shared with two other workers.

| bench | row or figure | tt | ss | ff |
|---|---|---|---|---|
| clkgen | chop_gap | 227.9 ns | 238.0 ns | 211.7 ns |
| clkgen | chop_lead | 226.7 ns | 233.9 ns | 212.9 ns |
| clkgen | strobe_lead | 169.0 ns | 193.9 ns | 146.2 ns |
| clkgen | pre_lead | 1.61 us | 1.77 us | 1.50 us |
| clkgen | pre_hold | 168.9 ns | 193.8 ns | 146.1 ns |
| clkgen | CPU minutes | 4.0 | 3.2 | 4.7 |
| comparator | offset_mv (no row) | -0.35 mV | 0.45 mV | -0.15 mV |
| comparator | CPU minutes | 0.3 | 0.6 | 0.6 |
| preamp | preamp_hysteresis, 20 samples | 0.0002 mV | 0.110 mV | 0.0004 mV |
| preamp | CPU minutes | 1.3 | 2.0 | 2.1 |
| quantizer | quantizer_codes | 8 | 8 | 8 |
| quantizer | quantizer_transitions | 0.064 LSB | 0.049 LSB | 0.049 LSB |
| quantizer | CPU minutes | 16.1 | 17.7 | 20.0 |
| quantizer_clocked | quantizer_clocked_codes | 8 | 8 | 8 |
| quantizer_clocked | quantizer_clocked_transitions | 0.036 LSB | 0.111 LSB (missed) | 0.047 LSB |
| quantizer_clocked | quantizer_wrong_far | 0 | 1 (missed) | 0 |
| quantizer_clocked | CPU minutes | 14.4 | 13.8 | 13.2 |
| comparator_summing | comparator_offset, sigma of 20 samples | 4.63 mV | 4.02 mV | no figure |
| comparator_summing | CPU minutes | 55.2 | 58.5 | |

The run of comparator_summing at ff was stopped twice before its 20 samples were done and has no figure. The only rows missed are the clocked quantizer's at ss, which the note on the clocked quantizer's decisions covers. The clock generator testbench on this commit reads D_r at 2.63, 2.84 and 2.25 us after the rising edge, as above, but at 2.43, 2.64 and 2.59 us after the falling edge, and pre_lead at 1.61, 1.77 and 1.50 us, not the 1.57 to 1.75 us and 0.74 to 0.97 us given in the fix above. It also reads rstt 0.06 to 0.10 ns ahead of rst and slot_gap_ns between -0.23 and -0.33 ns, so the top plates open together with the bottom plates and the reset and evaluation switches of a slot overlap by a fraction of a nanosecond. No row reads those two figures. On the same commit the loop bench reads 0 decisions far from Q(v), y1 0.5 mV and y2 0.68 mV rms at tt (33.76 CPU minutes) and 0, 7 mV and 0.6 mV at ss (34.52), and the dc bench at ff and +0.2 V an error of 0 mV, agreement 0.89 mV and clear_cm 4.47 mV (87.71 CPU minutes, `signoff sim`, schematic).
