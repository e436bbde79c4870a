orange-lift por_ramp: EN tied to VIN on a 20 us supply ramp, whole converter on transistors
* VIN rises from 0 to vdd in 20 us with EN tied to it and the clock's swing following it; the
* power-on reset must hold the logic until VIN is high enough for the error amplifier to decide.
* Run at slow outside CI (make por-ramp); benches/por_ramp.py prints VIN when the wait ends (the
* first trial bit's preset), the final code and the output at the end.
.param iload=5e-4
.include $ROOT/spice/orange_lift.spice
.include $ROOT/spice/cal_logic.spice
.include sg13g2_stdcell.spice
.model cal_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp"]
.options reltol=1e-3 abstol=1e-10 vntol=1e-5 gmin=1e-10 rshunt=1e10 itl4=100 method=gear klu xtrtol=7

* Supply ramp through 50 mohm and 1 nH
Vvin   vin_src 0 pwl(0 0 0.1u 0 20.1u {vdd})
Rvin   vin_src vin_l 50m
Lvin   vin_l vin 1n

* 20 MHz clock, 0/VIN, through 200 ohm
Vtick  tick 0 pulse(0 1 20n 1n 1n 24n 50n)
Bclk   clk_src 0 v = v(tick) * v(vin_src)
Rclk   clk_src clk 200

* Reference 0.8 V through 10 kohm, EN tied to VIN through 200 ohm
Vref   vref_src 0 0.8
Rref   vref_src vref 10k
Ren    vin_src en 200

* Load 2.5 V / iload
Rload  vout load_m {2.5 / iload}
Vload  load_m 0 0

Xdut   vin vout 0 clk en vref ready orange_lift
Cready ready 0 10f

.save v(vin) v(vout) v(xdut.xlogic.preset) v(xdut.hold) v(xdut.porn)
.save v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
.control
set num_threads=1
tran 0.2n 32u
set filetype=binary
write por_ramp.raw
.endc
.end
