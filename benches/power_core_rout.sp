orange-lift power_core_rout: open-loop output resistance of the power core
* The core switches at a fixed duty, PH1 45% of 50 ns with 2 ns of dead time on each side of PH2,
* segment B on (SEGB high), HOLD low, and drives a 5 kohm load (0.5 mA at 2.5 V) on the output
* capacitor. VBOOT comes from the boot block on the same clock. The output resistance is
* (3 VIN - VOUT) / IOUT over the last 1 us of 4 us: the ideal 3x stage less every loss in the core.
.include ../spice/boot.spice
.include ../spice/cout.spice

* Supply through 50 mohm
VS     vs 0 {vdd}
RS     vs vin 50m

* Phases 0/VIN with 1 ns edges through 200 ohm, like the dead-time generator's outputs
Vph1   ph1_src 0 pulse(0 {vdd} 20n 1n 1n 21.5n 50n)
Rph1   ph1_src ph1 200
Vph2   ph2_src 0 pulse({vdd} 0 18n 1n 1n 26.5n 50n)
Rph2   ph2_src ph2 200
Vclk   clk_src 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
Rclk   clk_src clk 200
Ven    en_src 0 {vdd}
Ren    en_src en 200
Vhold  hold_src 0 0
Rhold  hold_src hold 200
Vsegb  segb_src 0 {vdd}
Rsegb  segb_src segb 200

Xboot  vin 0 clk en vboot boot
Xcore  vin vout 0 ph1 ph2 hold vboot segb power_core
Xcout  vout 0 cout
Rload  vout 0 5k

.ic v(vout)={3 * vdd - 0.5} v(vboot)={2 * vdd}
.save v(vin) v(vout) v(vboot)
.control
set num_threads=1
tran 0.1n 4u
meas tran vout_avg avg v(vout) from=3u to=4u
meas tran vin_avg avg v(vin) from=3u to=4u
meas tran vboot_min min v(vboot) from=3u to=4u
let iout = vout_avg / 5k
let rout = (3 * vin_avg - vout_avg) / iout
echo "rout_ohm = $&rout"
echo "vout_v = $&vout_avg"
echo "vboot_min_v = $&vboot_min"
.endc
.end
