orange-lift model bench: delay of the PWM comparator on the ramp
* COMP near its regulating level from the amplifier's output impedance; RAMP is the sawtooth's
* shape at this supply (base 0.1 V, 0.5 V x (VIN - 0.8 V) / 0.4 V in the 25 ns of CLK high); the delay is
* from RAMP crossing COMP to PWM falling through half VIN, into its next stage, an inverter.
.param vcomp=0.25
.param base=0.1
.param peak={0.1 + 0.5 * (vdd - 0.8) / 0.4}
VS     vs 0 {vdd}
RS     vs vin 50m
IB     ib 0 1u
Vclk   clk_src 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
Rclk   clk_src clk 200
Vcomp  comp_src 0 {vcomp}
Rcomp  comp_src comp 10k
Vramp  ramp_src 0 pwl(0 {base} 70.5n {base} 95.5n {peak} 97.5n {base}
+                     120.5n {base} 145.5n {peak} 147.5n {base})
Rramp  ramp_src ramp 1k
Xcmp   ramp comp clk pwm ib vin 0 pwm_comparator
Xload  pwmb pwm vin 0 sg13g2_inv_1
Cload  pwm 0 5f
.csparam vhalf={vdd / 2}
.csparam vcross={vcomp}
.save v(ramp) v(pwm)
.control
set num_threads=1
tran 20p 160n
meas tran r_cross when v(ramp)=vcross rise=1 from=120n
meas tran r_trip  when v(pwm)=vhalf fall=1 from=120n
let delay = r_trip - r_cross
echo "t_cmp_s = $&delay"
.endc
.end
