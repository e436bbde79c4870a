orange-lift loadstep: 0.1 to 0.5 mA load step, whole converter on transistors
* Starts near the settled point at 0.1 mA instead of from enable, as the line bench does:
* calibration and soft-start, which the startup bench covers, are over before the step, and the
* logic only holds its outputs there (hold 0, cal 0, trim code, ss_go 1, ready 1).
* - cal_ctrl's outputs: the cosim wrapper's +settled_trim=16 holds them at those levels; they
*   reach the analog blocks through the same dac bridge and kit buffers as in every bench.
*   The trim code is this bench's input: the models here carry no mismatch, so mid-code 16.
* - EN is high from t = 0: the enable source's PWL is replaced before the run.
* - The dac bridges give 0 at the operating point; d_cosim's 10 ps delay brings the held levels
*   in within about 0.15 ns (SS_GO, READY and the trim bits rise from 0 once, at the start).
* - Initial conditions near the settled state at t = 0 (CLK low, PH2 on), as in the line bench,
*   with COMP and the loop filter at the lower level of 0.1 mA.
* - 0.5 us of settling (the cycle-mean output stays within 2 mV of its level from the first
*   cycles, run ls-typ), the output before the step over 0.5-1.5 us, the step at 1.5 us, then
*   5.5 us: the limit on the settling time is 5 us.
* The base load is 0.1 mA; a second 0.4 mA resistor is switched in at 1.5 us with a 10 ns edge.
* Tolerances: reltol 1e-3, abstol 1e-10, vntol 1e-5, gmin 1e-10; time steps set by the
* truncation error and 0.2 ns. gmin 1e-10, 100 Newton iterations a time point and the 0.2 ns
* cap on the step carry the run past
* time-step collapses at switching edges that the defaults meet (typical, 1.08 and 1.32 V).
.param iload=1e-4 line_step=0 t_up=1 t_down=2 clk_pulses=0
.include $ROOT/benches/sources.spice
.include $ROOT/spice/orange_lift.spice
.include sg13g2_stdcell.spice
.model cal_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp" "+settled_trim=16"] delay=10p
.options reltol=1e-3 abstol=1e-10 vntol=1e-5 gmin=1e-10 rshunt=1e10 itl4=100 method=gear
Rstep  vout step_m 6.25k
Sstep  step_m 0 step_ctl 0 load_switch
Vstep  step_ctl 0 pwl(0 0 1.5u 0 1.51u 1)
.model load_switch sw vt=0.5 vh=0 ron=1 roff=1e12
* Initial conditions: the state at the start of a cycle (CLK low, PH2 on) at 9.80 us in a copy
* of the startup deck at typical, 1.2 V, 0.5 mA that saved every node voltage (run diag-snap),
* as offsets from VIN where a node follows it;
* COMP and Cf's node at the 0.1 mA level (in earlier startup runs at typical, 1.2 V, COMP's mean
* was 0.136 V at no load and 0.183 V at 0.5 mA; 0.142-0.147 V before the step in run ls-typ).
.ic v(vout)=2.50 v(xdut.xcore.c2t)=2.505                $ output and C2's top plate, stacked in PH2
+   v(xdut.xcore.c1b)={vdd} v(xdut.xcore.c1t)={vdd + 0.62} v(xdut.xcore.c2b)={vdd + 0.61}  $ C1 0.62 V, C2 0.70 V
+   v(xdut.vboot)={2*vdd - 0.14} v(xdut.xboot.pa)={vdd - 0.02} v(xdut.xboot.pb)={2*vdd - 0.09}  $ doubler, CLK low
+   v(xdut.comp)=0.145 v(xdut.xamp.nrf)=0.145 v(xdut.xamp.n1)={vdd - 0.42}  $ loop filter and the OTA's first stage
+   v(xdut.xss.vc)={vdd - 0.107} v(xdut.xss.dk)={vdd - 0.107}  $ soft-start ramp at its end
+   v(xdut.xmon.ta)=0.02                                 $ clock monitor's timer, not a stopped clock
.csparam vdd_en={vdd}
.save v(vin) v(vout) v(xdut.comp)
.control
set num_threads=1
alter @ven[pwl] = [ 0 $&vdd_en 100n $&vdd_en 101n $&vdd_en ]
tran 0.2n 7.02u
set filetype=binary
write loadstep.raw
rusage totcputime
.endc
.end
