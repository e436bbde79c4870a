orange-lift loadstep: 0.1 to 0.5 mA load step, whole converter on transistors
* Starts near the settled point (benches/settled.spice, as the line bench) instead of from
* enable: the startup bench covers calibration and soft-start, and the logic only holds its
* outputs here (benches/cal_logic_settled.spice: kit tie cells through the same buffers, so no
* XSPICE device sets trtol to 1). The base load is 0.1 mA; the output settles from the 0.5 mA state in the first
* 0.5 us. A second 0.4 mA resistor is switched in at 2.0 us with a 10 ns edge, and the run
* ends 5.5 us later: the limit on settle_us (5 us) and a 1 us window for the final level.
* Tolerances: reltol 1e-3, abstol 1e-10, vntol 1e-5, gmin 1e-10, ngspice's trtol 7; time steps
* set by the truncation error and 0.2 ns. gmin 1e-10, 100 Newton iterations a time point and the 0.2 ns
* cap on the step carry the run past
* time-step collapses at switching edges that the defaults meet (typical, 1.08 and 1.32 V).
* KLU solves the matrix: on the drawn core it took the same time points as Sparse 1.3 in 15%
* less CPU (typical, 1.08 V, 0.5 mA, 5 us of this deck: 339 against 401 s, VOUT within 0.43 mV),
* and at slow, 1.08 V, 0.1 mA source stepping finds the operating point with either, where an
* earlier schematic had stopped KLU there (doc/failures.md, section 10).
.param iload=1e-4 line_step=0 t_up=1 t_down=2 clk_pulses=0
.include $ROOT/benches/sources.spice
.include $ROOT/spice/orange_lift.spice
.include $ROOT/benches/cal_logic_settled.spice
.include sg13g2_stdcell.spice
.options reltol=1e-3 abstol=1e-10 vntol=1e-5 gmin=1e-10 rshunt=1e10 itl4=100 method=gear klu
.include $ROOT/benches/settled.spice
Rstep  vout step_m 6.25k
Sstep  step_m 0 step_ctl 0 load_switch
Vstep  step_ctl 0 pwl(0 0 2u 0 2.01u 1)
.model load_switch sw vt=0.5 vh=0 ron=1 roff=1e12
.save v(vin) v(vout)
.control
set num_threads=1
alter @ven[pwl] = [ 0 $&vdd_en 100n $&vdd_en 101n $&vdd_en ]
tran 0.2n 7.52u
set filetype=binary
write loadstep.raw
.endc
.end
