orange-lift loadstep: 0.1 to 0.5 mA load step, whole converter on transistors
* Tolerances: reltol 1e-3, abstol 1e-10, vntol 1e-5, gmin 1e-10; time steps set by the
* truncation error and 0.2 ns. gmin 1e-10, 100 Newton iterations a time point and the 0.2 ns
* cap on the step carry the run past
* time-step collapses at switching edges that the defaults meet (typical, 1.08 and 1.32 V).
* The base load is 0.1 mA; a second 0.4 mA resistor is switched in at 8.5 us with a 10 ns edge.
.param iload=1e-4 line_step=0 t_up=1 t_down=2 clk_pulses=0
.include $ROOT/benches/sources.spice
.include $ROOT/spice/orange_lift.spice
.include sg13g2_stdcell.spice
.model cal_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp"]
.options reltol=1e-3 abstol=1e-10 vntol=1e-5 gmin=1e-10 rshunt=1e10 itl4=100 method=gear
Rstep  vout step_m 6.25k
Sstep  step_m 0 step_ctl 0 load_switch
Vstep  step_ctl 0 pwl(0 0 8.5u 0 8.51u 1)
.model load_switch sw vt=0.5 vh=0 ron=1 roff=1e12
.save v(vin) v(vout)
.control
set num_threads=1
tran 0.2n 14u
set filetype=binary
write loadstep.raw
.endc
.end
