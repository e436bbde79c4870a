orange-lift pwm_cmp: PWM comparator delay and supply current
* Two runs. The first takes COMP at 0.35 V: in one cycle RAMP steps from 100 mV below COMP to
* 10 mV above it (delay_ns), in the next ones RAMP is the sawtooth's ramp, base 0.1 V and
* 0.5 V at 1.2 V in the 25 ns of CLK high (ramp_delay_ns). The second run puts COMP at the ramp
* base, where the comparator rests at balance while CLK is low. The supply current is the mean
* over two ramp cycles; icc_ua is the larger of the two runs.
.include ../spice/pwm_comparator.spice
.include sg13g2_stdcell.spice
.param vcomp=0.35
.param base=0.1
.param peak={0.1 + 0.5 * (vdd - 0.8) / 0.4}
.param below={vcomp - 0.1}
.param above={vcomp + 0.01}

* Supply, bias, clock
VS     vs 0 {vdd}
RS     vs vin 50m
IB     ib 0 1u
Vclk   clk_src 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
Rclk   clk_src clk 200

* COMP from the amplifier's output impedance
Vcomp  comp_src 0 {vcomp}
Rcomp  comp_src comp 10k

* RAMP: a step cycle (CLK rises at 120 ns), then ramp cycles (CLK rises at 170, 220, 270 ns)
Vramp  ramp_src 0 pwl(0 {below} 130n {below} 130.2n {above} 146n {above} 148n {below}
+                     160n {base} 170.5n {base} 195.5n {peak} 197.5n {base}
+                     220.5n {base} 245.5n {peak} 247.5n {base}
+                     270.5n {base} 295.5n {peak} 297.5n {base})
Rramp  ramp_src ramp 1k

* Comparator and its load, the dead-time generator's input
Xcmp   ramp comp clk pwm ib vin 0 pwm_comparator
Xload  pwmb pwm vin 0 sg13g2_inv_1
Cload  pwm 0 5f

.csparam vhalf={vdd / 2}
.csparam vcross={vcomp}
.save v(ramp) v(comp) v(clk) v(pwm) i(VS)
.control
set num_threads=1
tran 20p 320n
meas tran t_cross when v(ramp)=vcross cross=1 from=129n
meas tran t_trip  when v(pwm)=vhalf fall=1 from=129n
meas tran r_cross when v(ramp)=vcross rise=1 from=220n
meas tran r_trip  when v(pwm)=vhalf fall=1 from=220n
meas tran icc_run avg i(VS) from=220n to=320n
let delay = 1e9 * (t_trip - t_cross)
let ramp_delay = 1e9 * (r_trip - r_cross)
let icc_ramp = -1e6 * icc_run
echo "delay_ns = $&delay"
echo "ramp_delay_ns = $&ramp_delay"
echo "icc_ramp_ua = $&icc_ramp"
* a reset starts a new plot: carry the figure over in a variable
set icc_ramp_kept = $&icc_ramp

alterparam vcomp = 0.1
reset
tran 20p 320n
meas tran icc_base avg i(VS) from=220n to=320n
let icc_balance = -1e6 * icc_base
let icc_r = $icc_ramp_kept
let icc = icc_r
if icc_balance > icc_r
  let icc = icc_balance
end
echo "icc_balance_ua = $&icc_balance"
echo "icc_ua = $&icc"
.endc
.end
