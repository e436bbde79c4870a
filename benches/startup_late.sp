orange-lift startup_late: supply ramp, then EN 4 us later, whole converter on transistors
* VIN rises from 0 to vdd in 1 us with VREF present and the clock's swing following it; EN
* stays low for 4 us after VIN has arrived, then rises. While EN is low the logic holds CAL,
* so the amplifier's type-II network sits in its calibration preset for that whole time, where
* the startup bench's EN at 0.1 us leaves it little time. benches/startup.py reads the figures,
* from EN's rise on.
* Tolerances, solver and saved nodes as in the startup bench (benches/startup.sp). Each us
* before EN costs about two thirds of a us after it, so EN waits 4 us, not the 20 us of the run
* that first showed the slow start.
.param iload=5e-4
.include $ROOT/spice/orange_lift.spice
.include $ROOT/spice/cal_logic.spice
.include sg13g2_stdcell.spice
.include $ROOT/build/stress_save.spice
.model cal_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp"]
.options reltol=1e-3 chgtol=1e-13 abstol=1e-10 vntol=1e-5 gmin=1e-10 rshunt=1e10 itl4=100 method=gear klu pivrel=1e-2 xtrtol=7

* Supply ramp through 50 mohm and 1 nH
Vvin   vin_src 0 pwl(0 0 0.1u 0 1.1u {vdd})
Rvin   vin_src vin_l 50m
Lvin   vin_l vin 1n

* 20 MHz clock, 0/VIN, 1 ns edges, through 200 ohm
Vtick  tick 0 pulse(0 1 20n 1n 1n 24n 50n)
Bclk   clk_src 0 v = v(tick) * v(vin_src)
Rclk   clk_src clk 200

* Reference 0.8 V through 10 kohm
Vref   vref_src 0 0.8
Rref   vref_src vref 10k

* Enable at 5.1 us, 1 ns edge, through 200 ohm
Ven    en_src 0 pwl(0 0 5.1u 0 5.101u {vdd})
Ren    en_src en 200

* Load 2.5 V / iload
Rload  vout load_m {2.5 / iload}
Vload  load_m 0 0

Xdut   vin vout 0 clk en vref ready orange_lift
Cready ready 0 10f

.save v(vin) v(vout) v(vin_src) i(vvin) v(clk_src) v(vref_src) i(vref) v(en)
.save v(xdut.hold) v(xdut.cal) v(xdut.ss_go) v(xdut.ph1) v(xdut.comp) v(xdut.vboot)
.save v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
.control
set num_threads=1
tran 0.2n 15.02u
set filetype=binary
write startup.raw
.endc
.end
