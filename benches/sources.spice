* ----------------------------------------------------------------
* sources.spice  supply, clock, reference, enable and load of the converter benches
* ----------------------------------------------------------------
* VIN through 50 mohm and 1 nH, stepped by line_step at t_up and back at t_down (100 ns ramps)
Vvin   vin_src 0 pwl(0 {vdd} {t_up} {vdd} {t_up + 100n} {vdd + line_step}
+                    {t_down} {vdd + line_step} {t_down + 100n} {vdd})
Rvin   vin_src vin_l 50m
Lvin   vin_l vin 1n

* 20 MHz clock, 0/VIN, 1 ns edges, 50% duty, through 200 ohm; clk_pulses = 0 runs it for good
Vclk   clk_src 0 pulse(0 {vdd} 20n 1n 1n 24n 50n {clk_pulses})
Rclk   clk_src clk 200

* Reference 0.8 V through 10 kohm
Vref   vref_src 0 0.8
Rref   vref_src vref 10k

* Enable at 0.1 us, 1 ns edge, through 200 ohm
Ven    en_src 0 pwl(0 0 100n 0 101n {vdd})
Ren    en_src en 200

* Load 2.5 V / iload, open for iload = 0
Rload  vout load_m {iload > 0 ? 2.5 / iload : 1e15}
Vload  load_m 0 0

* Converter
Xdut   vin vout 0 clk en vref ready orange_lift
Cready ready 0 10f
