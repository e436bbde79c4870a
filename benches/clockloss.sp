orange-lift clockloss: the clock stops low while regulating, whole converter on transistors
* Tolerances as in the startup bench. The 160th clock pulse is the last (it ends at 8.0 us).
.param iload=5e-4 line_step=0 t_up=1 t_down=2 clk_pulses=160
.include $ROOT/benches/sources.spice
.include $ROOT/spice/orange_lift.spice
.include sg13g2_stdcell.spice
.include $ROOT/build/stress_save.spice
.model cal_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp"]
.options reltol=1e-3 abstol=1e-10 vntol=1e-5 gmin=1e-10 rshunt=1e10 itl4=100 method=gear
.save v(vin) v(vout) v(xdut.hold) v(xdut.loss)
.control
set num_threads=1
tran 0.2n 10u
set filetype=binary
write clockloss.raw
.endc
.end
