# Operating point at ff

After the gate feed resistor was added, the ff operating point of the OTA testbench failed with gmin and source stepping and then the transient fallback. The cross-coupled first-stage load and the two outputs left the solver several wrong starting branches. A .nodeset with the outputs at 0.9 V and the first-stage nodes at 0.45 V lets every corner converge on the balanced solution.
