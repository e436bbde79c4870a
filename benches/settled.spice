* ----------------------------------------------------------------
* settled.spice  initial conditions near the settled point at 0.5 mA, CLK low, PH2 on
* ----------------------------------------------------------------
* Included by the benches that start near the settled point instead of from enable (line,
* loadstep, clockloss): calibration and soft-start, which the startup bench covers, are over,
* and the logic only holds its outputs (the cosim wrapper's +settled_trim holds hold 0, cal 0,
* the trim code, ss_go 1, ready 1). Each such deck raises EN at t = 0 with an alter of the
* enable source's PWL, by the parameter vdd_en below.
* The state at the start of a cycle at 9.80 us in a copy of the startup deck at typical,
* 1.2 V, 0.5 mA that saved every node voltage (run diag-snap), as offsets from VIN where a
* node follows it; the operating point solves the rest with these held. COMP and nrf are not
* that snapshot's (0.178 and 0.182 V, from the schematic core): on the drawn core COMP settles
* at 0.201 / 0.207 / 0.216 / 0.198 V at typical / slow / slow_hot / fast (1.2 V, 0.5 mA; means
* over the last 0.25 us of the line runs of the CI run of commit 790ef61, where a start from
* 0.178 V left VOUT rising by 3-10 mV/us through the whole run as the type-II network's
* integrator charged, and at slow_hot not back within 1% of its level 3 us after the step).
* They start at 0.205 and 0.209 V, the middle of that span.
.ic v(vout)=2.505 v(xdut.xcore.c2t)=2.51                $ output and C2's top plate, stacked in PH2
+   v(xdut.xcore.c1b)={vdd} v(xdut.xcore.c1t)={vdd + 0.62} v(xdut.xcore.c2b)={vdd + 0.61}  $ C1 0.62 V, C2 0.70 V
+   v(xdut.vboot)={2*vdd - 0.14} v(xdut.xboot.pa)={vdd - 0.02} v(xdut.xboot.pb)={2*vdd - 0.09}  $ doubler, CLK low
+   v(xdut.comp)=0.205 v(xdut.xamp.nrf)=0.209 v(xdut.xamp.n1)={vdd - 0.42}  $ loop filter and the OTA's first stage
+   v(xdut.xss.vc)={vdd - 0.107} v(xdut.xss.dk)={vdd - 0.107}  $ soft-start ramp at its end
+   v(xdut.xmon.ta)=0.02                                 $ clock monitor's timer, not a stopped clock
.csparam vdd_en={vdd}
