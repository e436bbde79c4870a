orange-lift model bench: slope and base of the sawtooth
* The sawtooth runs on its clock and loads its next stage, the PWM comparator (COMP above the
* ramp). Slope over 5-20 ns after the fourth CLK rise; base just before it. The second run turns
* segment B off: the ramp's slope follows the active switch width. The third, with B on again,
* steps VIN by 0.12 V in 100 ns at 0.5 us (the line bench's step), and writes RAMP and VIN from
* which the runner takes how fast the slope and the base follow VIN.
* Both blocks take their bias currents from the bias block, as in the top, its other three
* outputs loaded by diodes as by their consumers (as in the offset bench). The bias's PMOS gate
* follows a VIN step with a lag, so the sawtooth's base current, and with it the base, rises for
* some hundreds of nanoseconds after a step up: in the line runs at 1.2 V the base stood
* 21-24 mV above its level two cycles after the 0.12 V step and fell back over about 0.3 us, at
* every corner (runs lt, ls, lh, ss: copies of the line deck that saved the sawtooth's nodes).
* Ideal 1 uA sources here gave no such rise, and a base 2-31 mV off the top's at 1.2 V.
* Step caps: 50 ps in the 200 ns runs and 0.1 ns in the step run. Against 20 ps in all three, base,
* slope and segment A's share moved by under 0.01% and the step's gain and lag by under 0.03%
* (slow_hot, scratch copies of the model bench's deck with ideal bias sources), for a quarter of
* the CPU time (62 -> 16 s).
.param segb_v={vdd}
.param vstep=0
.csparam supply={vdd}
VS     vs 0 pwl(0 {vdd} 500n {vdd} 600n {vdd + vstep})
RS     vs vin 50m
Xbias  vin ib_ea ib2 ib ib_dt ib_ss vin 0 bias
XPea   ib_ea ib_ea vin vin sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPdt   ib_dt ib_dt vin vin sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPss   ib_ss ib_ss vin vin sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vclk   clk_src 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
Rclk   clk_src clk 200
Vsegb  segb_src 0 {segb_v}
Rsegb  segb_src segb 200
Vcomp  comp_src 0 {0.15 + 0.6 * vdd}
Rcomp  comp_src comp 10k
Vref   vref_src 0 0.8
Rref   vref_src vref 10k
Xsaw   clk ramp ib vin 0 segb vref sawtooth
Xcmp   ramp comp clk pwm ib2 vin 0 pwm_comparator
Cpwm   pwm 0 5f
.save v(ramp) v(vin)
.control
set num_threads=1
tran 50p 200n
meas tran base find v(ramp) at=170n
meas tran early find v(ramp) at=175.5n
meas tran late find v(ramp) at=190.5n
let slope = (late - early) / 15n
let slope_per_v = slope / supply
echo "ramp_base_v = $&base"
echo "ramp_slope_per_v = $&slope_per_v"
set slope_kept = $&slope
alterparam segb_v = 0
reset
tran 50p 200n
meas tran early_a find v(ramp) at=175.5n
meas tran late_a find v(ramp) at=190.5n
let slope_all = $slope_kept
let share = (late_a - early_a) / 15n / slope_all
echo "ramp_a_share = $&share"
alterparam segb_v = $&supply
alterparam vstep = 0.12
reset
tran 0.1n 1.5u
linearize
set wr_singlescale
set wr_vecnames
wrdata ramp_step.txt v(vin) v(ramp)
echo "ramp_step_done = 1"
.endc
.end
