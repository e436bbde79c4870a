orange-lift loadstep: 0.1 to 0.5 mA load step, whole converter on transistors
* Starts near the settled point (benches/settled.spice, as the line bench) instead of from
* enable: the startup bench covers calibration and soft-start, and the logic only holds its
* outputs here (benches/cal_logic_settled.spice: kit tie cells through the same buffers, so no
* XSPICE device sets trtol to 1). The base load is 0.1 mA; the output settles from the 0.5 mA state in the first
* 0.5 us. A second 0.4 mA resistor is switched in at 2.0 us with a 10 ns edge, and the run
* ends 5.5 us later: the limit on settle_us (5 us) and a 1 us window for the final level.
* Tolerances, integration and solver as in the line bench (benches/line.sp), with gmin 1e-10.
.param iload=1e-4 line_step=0 t_up=1 t_down=2 clk_pulses=0
.include $ROOT/benches/sources.spice
.include $ROOT/spice/orange_lift.spice
.include $ROOT/benches/cal_logic_settled.spice
.include sg13g2_stdcell.spice
.options reltol=1e-3 chgtol=1e-13 abstol=1e-10 vntol=1e-5 gmin=1e-10 rshunt=1e10 itl4=100 method=trap xmu=0.4 klu pivrel=1e-2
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
