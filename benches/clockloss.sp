orange-lift clockloss: the clock stops low while regulating, whole converter on transistors
* Starts near the settled point at 0.5 mA (benches/settled.spice, as the line bench) instead of
* from enable: the logic holds its outputs as it would with no clock (benches/cal_logic_settled.spice:
* kit tie cells through the same buffers, so no XSPICE device sets trtol to 1), and HOLD rises
* only by the clock monitor. The 40th clock pulse is the last (it ends at 2.0 us); the run ends 2 us later.
* Tolerances, integration and solver as in the line bench (benches/line.sp), with gmin 1e-10.
.param iload=5e-4 line_step=0 t_up=1 t_down=2 clk_pulses=40
.include $ROOT/benches/sources.spice
.include $ROOT/spice/orange_lift.spice
.include $ROOT/benches/cal_logic_settled.spice
.include sg13g2_stdcell.spice
.include $ROOT/build/stress_save.spice
.options reltol=1e-3 chgtol=1e-13 abstol=1e-10 vntol=1e-5 gmin=1e-10 rshunt=1e10 itl4=100 method=trap xmu=0.4 klu pivrel=1e-2
.include $ROOT/benches/settled.spice
.save v(vin) v(vout) v(xdut.hold) v(xdut.loss) i(vvin)
.control
set num_threads=1
alter @ven[pwl] = [ 0 $&vdd_en 100n $&vdd_en 101n $&vdd_en ]
tran 0.2n 4u
set filetype=binary
write clockloss.raw
.endc
.end
