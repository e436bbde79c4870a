orange-lift startup: enable to regulation, whole converter on transistors
* Tolerances: reltol 1e-3, abstol 1e-10, vntol 1e-5, gmin 1e-10; Gear integration, time steps
* set by the truncation error and 0.2 ns. chgtol 1e-13, ten times ngspice's default: the floor
* of the truncation-error test on a charge; a settled 1 us copy at typical took a third fewer
* Newton iterations and 42% less CPU with it (doc/failures.md, section 13, with the figures it
* moved). xtrtol 7: ngspice sets trtol to 1 when an XSPICE device is present (here d_cosim and
* its bridges); xtrtol gives the analog circuit ngspice's own default, 7, back. The trapezoidal
* integration of the line bench stops runs here in the first cycles after HOLD (doc/failures.md,
* section 13).
* KLU solves the matrix with a pivot threshold (pivrel) of 1e-2: at its default of 1e-3 it took
* pivots that put kilovolts into a Newton iterate, the transistor model returned NaN and the run
* stopped with 'timestep too small'. A run that stops all the same is repeated at trtol 1; where
* KLU finds no operating point, with Sparse 1.3 (benches/startup_run.py; doc/failures.md,
* section 10).
.param iload=5e-4 line_step=0 t_up=1 t_down=2 clk_pulses=0
.include $ROOT/benches/sources.spice
.include $ROOT/spice/orange_lift.spice
.include $ROOT/spice/cal_logic.spice
.include sg13g2_stdcell.spice
.include $ROOT/build/stress_save.spice
.model cal_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp"]
.options reltol=1e-3 chgtol=1e-13 abstol=1e-10 vntol=1e-5 gmin=1e-10 rshunt=1e10 itl4=100 method=gear klu pivrel=1e-2 xtrtol=7
.save v(vin) v(vout) v(vin_src) i(vvin) v(clk_src) i(vclk) v(vref_src) i(vref) v(en)
.save v(xdut.hold) v(xdut.cal) v(xdut.ss_go) v(xdut.ph1) v(xdut.comp) v(xdut.vboot)
.save v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
.control
set num_threads=1
tran 0.2n 10.02u
set filetype=binary
write startup.raw
.endc
.end
