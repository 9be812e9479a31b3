# Clear: the chopper integrator's common mode is pulled low during the clear

The dc runs of the clean-clone signoff run at ff read the output common mode of the even chopper integrator (y2) at the release of the clear after reset at 0.786 and 0.787 V, and 0.899 and 0.875 V at the end of the run (at -0.2 and +0.2 V). The common mode therefore steps by about 90 to 110 mV when the loop starts, although the common-mode loops have had 1 ms to settle. While Cf is shorted the OTA's inputs are joined to its outputs, and the input-side switches still connect them to vcmi in every sampling phase, so the clear itself pulls the output common mode towards vcmi. The dc figures are not affected (3.6 and 4.5 mV at ff), because the first 24 codes after the clear are not valid.

The same runs could not read the first integrator, because the bench probed a node name that the netlist does not have; the bench now probes the path's y1 nets. The planned row clear_cm (within 10 mV at every corner) is not in the configuration yet, because it would fail on y2 as the clear is built. Not fixed. The fix is to hold the OTA inputs at vcmi during the clear (open the short's input side) or to precharge the common-mode capacitors under the clear, and then to add the row.
