# Clear: the chopper integrator's common mode is pulled low during the clear

The dc runs of the clean-clone signoff run at ff read the output common mode of the even chopper integrator (y2) at the release of the clear after reset at 0.786 and 0.787 V, and 0.899 and 0.875 V at the end of the run (at -0.2 and +0.2 V). The common mode therefore steps by about 90 to 110 mV when the loop starts, although the common-mode loops have had 1 ms to settle. While Cf is shorted the OTA's inputs are joined to its outputs, and the input-side switches still connect them to vcmi in every sampling phase, so the clear itself pulls the output common mode towards vcmi. The dc figures are not affected (3.6 and 4.5 mV at ff), because the first 24 codes after the clear are not valid.

The same runs could not read the first integrator, because the bench probed a node name that the netlist does not have; the bench now probes the path's y1 nets. The planned row clear_cm (within 10 mV at every corner) is not in the configuration yet, because it would fail on y2 as the clear is built. Not fixed. The fix is to hold the OTA inputs at vcmi during the clear (open the short's input side) or to precharge the common-mode capacitors under the clear, and then to add the row.

## Measured again, averaged over a path period

The quantizer's A units and the integ2 feedback pair kick the OTA outputs at every phase edge, so the common mode read at one instant depends on where in the period that instant falls. The dc bench read it at the release of the clear, 0.6 us after a clock edge, and at the end of the run, in the middle of a half period. It now averages the common mode of each even-path OTA over the path period before the release and over the last period of the run, and the row clear_cm holds the larger difference to 10 mV at every corner.

| run | y1 common mode, release and later | y2 common mode, release and later | cm_step_mv |
|---|---|---|---|
| 2.5 ms copy of the dc bench at +0.2 V, tt, commit ed5bb40 | 0.8641, 0.8689 V | 0.8692, 0.8640 V | 5.16 |
| the same at ss | | | 6.29 |
| loop bench at ff and +0.3 V, 3.4 ms, the same averages read from its saved nodes | 0.8704, 0.8761 V | 0.8741, 0.8719 V | 5.7 |

The point samples of the clean-clone run at commit 7aea243 had read 17.5 and 22.4 mV at tt and 34.0 and 38.3 mV at ss. The 90 to 110 mV at ff above came from the first-cut comparator and the same point samples, and the averaged figure at ff has so far been read only from the loop bench. The clear itself is unchanged.

## Outside the row's levels

The dc_extra runs on commit f6b30f0 print the same figure at -0.5, 0 and +0.5 V, where the row does not bind it.

| corner | -0.5 V | 0 V | +0.5 V |
|---|---|---|---|
| tt | 2.88 mV | 2.06 mV | 3.16 mV |
| ss | 57.61 mV | 4.99 mV | 66.78 mV |
| ff | 6.44 mV | 2.89 mV | 4.81 mV |

At ss and ±0.5 V the difference is six to seven times the 10 mV that the row allows at ±0.2 V. The figure compares the common mode over the period before the release with that over the last period of the run, so it cannot tell a start transient from a common mode that moves with the size of the swing, and neither was examined. The DC figures of the same runs are within one 0.893 mV step of the input, so the loop is not disturbed. Not fixed and not a row; listed here and in the README.
