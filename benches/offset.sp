orange-lift offset: error amplifier offset at code 16 and after calibration, with its bias and logic
* Tolerances: reltol 1e-4, abstol 1e-12, vntol 1e-6.
* Until 1.5 us the bench holds CAL low with the logic in reset (code 16) and reads the raw offset;
* then EN rises at 1.6 us, the logic calibrates, and the trimmed offset is read at 5.5-6.0 us.
* The amplifier closes its loop through 100 kohm to COMP and 100 kohm to 1.2 V, so COMP rests near
* 0.4 V, inside its clamp, and VFB - VREF is the input offset. 50 kohm against Cf (4 pF)
* settles the type-II network within the 1.3 us before the first reading.
.include $ROOT/spice/error_amp.spice
.include $ROOT/spice/bias.spice
.include sg13g2_stdcell.spice
.model cal_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp"]
.model cal_ctrl_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model cal_ctrl_dec adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=50p fall_delay=50p
.model cal_ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model cal_free     d_and rise_delay=50p fall_delay=50p
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 method=gear

* Supply, clock, reference, enables
Vvin   vin_src 0 {vdd}
Rvin   vin_src vin 50m
Vclk   clk_src 0 pulse(0 {vdd} 20n 1n 1n 24n 50n)
Rclk   clk_src clk 200
Vref   vref_src 0 0.8
Rref   vref_src vref 10k
Vben   ben_src 0 pwl(0 0 100n 0 101n {vdd})
Rben   ben_src bias_en 200
Ven    en_src 0 pwl(0 0 1.6u 0 1.601u {vdd})
Ren    en_src en 200
Vfree  free_src 0 pwl(0 0 1.5u 0 1.501u {vdd})

* Bias with its other outputs loaded as by their consumers
Xbias  bias_en ib_ea ib_cmp ib_saw ib_dt ib_ss vin 0 bias
XPcmp  ib_cmp ib_cmp vin vin sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPsaw  ib_saw ib_saw vin vin sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPdt   ib_dt  ib_dt  vin vin sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPss   ib_ss  ib_ss  vin vin sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Amplifier, its feedback and the load of COMP
Xamp   vref vfb comp cal 0 t4 t3 t2 t1 t0 ib_ea vin 0 error_amp
Rfb    comp vfb 100k
Rfix   vfb fix 100k
Vfix   fix 0 1.2
Ccomp  comp 0 30f

* Logic
Xdec   decn comp vin 0 sg13g2_inv_1
Abin   [clk en vin 0 free_src] [d_clk d_en d_porn d_loss d_free] cal_ctrl_in
Abdec  [decn] [d_dec] cal_ctrl_dec
Acal   [d_clk d_en d_porn d_loss d_dec]
+      [d_hold d_cal d_preset d_t4 d_t3 d_t2 d_t1 d_t0 d_ssgo d_ready] cal_ctrl_vlog
Aand   [d_cal d_free] d_cal_eff cal_free
About  [d_cal_eff d_t4 d_t3 d_t2 d_t1 d_t0] [a_cal a_t4 a_t3 a_t2 a_t1 a_t0] cal_ctrl_out
Xbcal  cal a_cal vin 0 sg13g2_buf_1
Xbt4   t4  a_t4  vin 0 sg13g2_buf_1
Xbt3   t3  a_t3  vin 0 sg13g2_buf_1
Xbt2   t2  a_t2  vin 0 sg13g2_buf_1
Xbt1   t1  a_t1  vin 0 sg13g2_buf_1
Xbt0   t0  a_t0  vin 0 sg13g2_buf_1

.csparam vhalf={vdd/2}
.save v(vfb) v(vref) v(comp) v(cal) v(t4) v(t3) v(t2) v(t1) v(t0)
.control
set num_threads=1
tran 0.5n 6u 0 2n
meas tran vfb_raw  avg v(vfb)  from=1.30u to=1.45u
meas tran vref_raw avg v(vref) from=1.30u to=1.45u
meas tran vfb_cal  avg v(vfb)  from=5.5u to=6.0u
meas tran vref_cal avg v(vref) from=5.5u to=6.0u
meas tran cal_end  when v(cal)=$&vhalf fall=last
let vos_raw = 1e3 * (vfb_raw - vref_raw)
let vos_cal = 1e3 * abs(vfb_cal - vref_cal)
let bits = (v(t4) gt vhalf) * 16 + (v(t3) gt vhalf) * 8 + (v(t2) gt vhalf) * 4 + (v(t1) gt vhalf) * 2 + (v(t0) gt vhalf)
let code = bits[length(bits) - 1]
echo "vos_raw_mv = $&vos_raw"
echo "vos_cal_mv = $&vos_cal"
let cal_end_us = 1e6 * cal_end
echo "cal_end_us = $&cal_end_us"
echo "code = $&code"
.endc
.end
