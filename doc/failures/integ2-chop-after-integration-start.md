# Second integrator: chop after the start of its integration

The dc runs of the clean-clone CI run ended with valid falling at tt, because the loop overloaded at a DC input of +0.2 V. A 3.4 ms loop run at tt and +0.3 V showed why. Each y2 was compared with the loop equation y2[n] = u[n-1] - y2[n-1], with u and y2 read from the circuit's own nodes at the previous decision. In the odd path the fit was close (rms error 14 mV). In the even path 15 of 35 steps were off by 0.08 to 0.42 V, and v then reached 2.5 LSB beyond the top threshold, against 0.379 V at most for the ideal loop at that input.

The clock generator closed the new phase (D3) only about 25 ns after lclk (D2), and lclk came about 30 ns after the top plates opened (D1). The chop is a register of the logic, so it reaches integ2 only after the XSPICE bridge has seen lclk. At the whole-circuit solver settings ngspice stepped 40 to 55 ns through this window, so D1, D2 and D3 fell into one step, the bridge saw lclk only at the end of it, and the feedback capacitors of integ2 changed sides after C1 and C2 had begun to dump their charge into them. How much charge went the wrong way depended on where the step fell, so the error came and went.

The starved delays D2 and D3 now each last about 200 ns (W = 1 um sources, 2.2 um MIM), so D3 comes about 750 ns after the clock edge at tt and 860 ns at ss. The clkgen testbench prints the new row chop_lead_ns, the time from the chop edge to the closing of that path's integrating top plates (at least 100 ns). It reads 202 ns at tt. The same 2.6 ms loop run at tt then gave rms errors of 5 and 3 mV in the two paths, with no step beyond 50 mV, and 1 of 48 decisions off Q(v) at 0.03 LSB from its threshold.

The remaining error is systematic. A fit of y2[n] = a u[n-1] - b y2[n-1] + c gives a = 0.975, b = 0.955 to 0.969 and c of about -10 mV, with ota2 settled within 0.1 mV 16 us into the phase. The ideal loop with these figures reads 69 dB at -3 dBFS instead of 72 dB, and stays out of overload at DC levels of 0.2 to 0.5 V.
