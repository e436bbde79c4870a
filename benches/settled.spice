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
* node follows it, the flying capacitors' voltages scaled with the headroom 2.51 V - VIN; the
* operating point solves the rest with these held. COMP and the type-II node start at
* comp_start, COMP's settled level at the corner and supply, which the command benches set
* ahead of this file (benches/settled_run.py).
.ic v(vout)=2.505 v(xdut.xcore.c2t)=2.51                $ output and C2's top plate, stacked in PH2
+   v(xdut.xcore.c1b)={vdd} v(xdut.xcore.c1t)={vdd + (2.51 - vdd) / 2 - 0.035}  $ C1 0.62 V at 1.2 V
+   v(xdut.xcore.c2b)={vdd + (2.51 - vdd) / 2 - 0.045}  $ C2 0.70 V at 1.2 V
+   v(xdut.vboot)={2*vdd - 0.14} v(xdut.xboot.pa)={vdd - 0.02} v(xdut.xboot.pb)={2*vdd - 0.09}  $ doubler, CLK low
+   v(xdut.comp)={comp_start} v(xdut.xamp.nrf)={comp_start + 0.004} v(xdut.xamp.n1)={vdd - 0.42}  $ loop filter and the OTA's first stage
+   v(xdut.xss.vc)={vdd - 0.107} v(xdut.xss.dk)={vdd - 0.107}  $ soft-start ramp at its end
+   v(xdut.xmon.ta)=0.02                                 $ clock monitor's timer, not a stopped clock
.csparam vdd_en={vdd}
