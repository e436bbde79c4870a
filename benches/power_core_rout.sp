orange-lift power_core_rout: open-loop output resistance of the power core
* The core switches at a fixed duty, PH1 45% of 50 ns with 2 ns of dead time on each side of PH2,
* segment B on (SEGB high), HOLD low, and drives a 5 kohm load (0.5 mA at 2.5 V) on its next
* stage, the converter's output capacitor (cout, 500 pF). VBOOT comes from the boot block on the
* same clock. VOUT and VBOOT start near their working points (uic: the operating point of the
* shifters' latches does not converge), the flying capacitors empty, the supply from zero. The output resistance is
* (3 VIN - VOUT) / IOUT over the last 0.5 us of 4 us, about 6 time constants of 1.1 kohm x 500 pF:
* the ideal 3x stage less every loss in the core. settle_mv is the move of the mean from the
* 0.5 us before: how far from settled the figure is.
.include ../spice/boot.spice
.include ../spice/cout.spice

* Supply through 50 mohm, rising in 5 ns from zero like every node without an initial value
VS     vs 0 pwl(0 0 5n {vdd})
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

.ic v(vout)={3 * vdd - 0.6} v(vboot)={2 * vdd - 0.1}
* and the same inside the kit's cap_cmim (behind its 55 mohm): a step across that resistor at t=0
* stopped the run at 0.13 ps
.ic v(xcout.xc.1)={3 * vdd - 0.6} v(xboot.xcr.1)={2 * vdd - 0.1}
* KLU and a 0.2 ns step cap, as the whole-converter decks: at slow_hot 160 against 291 CPU-seconds
* with Sparse 1.3 and 0.1 ns, the output resistance 1144.3 against 1142.8 ohm (scratch copies of
* the CI run's deck)
.options klu
.save v(vin) v(vout) v(vboot)
.control
set num_threads=1
tran 0.2n 4u uic
meas tran vout_avg avg v(vout) from=3.5u to=4u
meas tran vin_avg avg v(vin) from=3.5u to=4u
meas tran vboot_min min v(vboot) from=3.5u to=4u
meas tran vout_early avg v(vout) from=3u to=3.5u
let iout = vout_avg / 5k
let rout = (3 * vin_avg - vout_avg) / iout
echo "rout_ohm = $&rout"
echo "vout_v = $&vout_avg"
let settle = 1000 * (vout_avg - vout_early)
echo "vboot_min_v = $&vboot_min"
echo "settle_mv = $&settle"
.endc
.end
