orange-lift startup: enable to regulation, whole converter on transistors
* Tolerances: reltol 1e-3, abstol 1e-10, vntol 1e-5, gmin 1e-10; time steps set by the
* truncation error and 0.2 ns. xtrtol 7: ngspice sets trtol to 1 when an XSPICE device is present
* (here d_cosim and its bridges); xtrtol gives the analog circuit ngspice's own default, 7, back.
* gmin 1e-10, 100 Newton iterations a time point and the 0.2 ns
* cap on the step carry the run past
* time-step collapses at switching edges that the defaults meet (typical, 1.08 and 1.32 V).
* KLU solves the matrix: on the drawn core it took the same time points as Sparse 1.3 in 15%
* less CPU (typical, 1.08 V, 0.5 mA, 5 us of this deck: 339 against 401 s, VOUT within 0.43 mV),
* and at slow, 1.08 V, 0.1 mA source stepping finds the operating point with either, where an
* earlier schematic had stopped KLU there. At slow, 1.08 V, 0.5 mA KLU finds none (gmin and
* source stepping fail, CI run of commit a7c6afe) where Sparse 1.3 does: the command then runs
* this deck with Sparse 1.3 and says so (benches/startup_run.py; doc/failures.md, section 10).
.param iload=5e-4 line_step=0 t_up=1 t_down=2 clk_pulses=0
.include $ROOT/benches/sources.spice
.include $ROOT/spice/orange_lift.spice
.include $ROOT/spice/cal_logic.spice
.include sg13g2_stdcell.spice
.include $ROOT/build/stress_save.spice
.model cal_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp"]
.options reltol=1e-3 abstol=1e-10 vntol=1e-5 gmin=1e-10 rshunt=1e10 itl4=100 method=gear klu xtrtol=7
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
