orange-lift offset: error amplifier offset at code 16 and after calibration, with its bias and logic
* Tolerances: reltol 1e-4, abstol 1e-12, vntol 1e-6.
* Until 1.5 us the bench holds CAL low with the logic in reset (code 16) and reads the raw offset;
* then EN rises at 1.6 us, the logic calibrates, and the trimmed offset is read at 5.5-6.0 us.
* From 6.0 us the bench sets the trim code itself, from two below to two above the final code,
* 0.2 us each, and reads the offset in the last 0.1 us of each: code_off is how far the final
* code lies from the one of least offset among them (2 may stand for 2 or more).
* The loop closes COMP to VFB through a 0.4 V source, so COMP rests near 0.4 V, inside its
* clamp, and carries no DC current, as in the converter: VFB is a gate, and Rf's current returns
* to COMP through the source. While CAL a switch opens the loop, so COMP carries only its
* capacitance during the decisions and VFB, which would follow it to 1.6 V, stays below VIN. The former 100 kohm loop put 3 uA
* into COMP while CAL, which moves the decision by 0.95 mV (typical, no mismatch), and 4 uA at
* the readings.
* The offset is the inverting input behind its switch (xamp.inn) less VREF. VFB is not: Cf,
* preset while CAL, recharges through Rf (near 2 us), and its current through the input
* switches put VFB about 0.3 mV off the input 1.5 us after the calibration.
.include $ROOT/spice/error_amp.spice
.include $ROOT/spice/bias.spice
.include sg13g2_stdcell.spice
.model cal_ctrl_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_ctrl.vvp"]
.model cal_ctrl_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model cal_ctrl_dec adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=50p fall_delay=50p
.model cal_ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model cal_free     d_and rise_delay=50p fall_delay=50p
.model mux_and      d_and rise_delay=50p fall_delay=50p
.model mux_or       d_or rise_delay=50p fall_delay=50p
.model mux_inv      d_inverter rise_delay=50p fall_delay=50p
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

* Amplifier, its loop and the load of COMP
Xamp   vref vfb comp cal 0 t4 t3 t2 t1 t0 ib_ea vin 0 error_amp
* loop switch, open while CAL; no DC current flows through it
Xicb   calb cal vin 0 sg13g2_inv_1
XLN    comp calb cms 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* level shift: COMP = VFB - 0.4 V
Vsh    vfb cms 0.4
Ccms   cms 0 10f
* wire and the PWM comparator's input
Ccomp  comp 0 30f

* Logic, as spice/cal_logic.spice (its decision chain, bridges, buffers and preset switch);
* CAL held low until 1.5 us
XD1N   decn comp 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1P   decn comp vin vin sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2N   decp decn 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2P   decp decn vin vin sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD3N   deco decp 0 0 sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3P   deco decp vin vin sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Abin   [clk en vin 0 free_src] [d_clk d_en d_porn d_loss d_free] cal_ctrl_in
Abdec  [deco] [d_dec] cal_ctrl_dec
Acal   [d_clk d_en d_porn d_loss d_dec]
+      [d_hold d_cal d_preset d_t4 d_t3 d_t2 d_t1 d_t0 d_ssgo d_ready] cal_ctrl_vlog
Aand   [d_cal d_free] d_cal_eff cal_free
About  [d_cal_eff d_preset d_t4e d_t3e d_t2e d_t1e d_t0e]
+      [a_cal a_preset a_t4 a_t3 a_t2 a_t1 a_t0] cal_ctrl_out
Xbcal  cal a_cal vin 0 sg13g2_buf_1
Xbt4   t4  a_t4  vin 0 sg13g2_buf_1
Xbt3   t3  a_t3  vin 0 sg13g2_buf_1
Xbt2   t2  a_t2  vin 0 sg13g2_buf_1
Xbt1   t1  a_t1  vin 0 sg13g2_buf_1
Xbt0   t0  a_t0  vin 0 sg13g2_buf_1
Xbpre  preset a_preset vin 0 sg13g2_buf_1
Xipre  presetb preset vin 0 sg13g2_inv_1
XTPN   comp preset  decn 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTPP   comp presetb decn vin sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCW1   preset  0 cparasitic c=2f
XCW2   presetb 0 cparasitic c=2f
XCW3   decn    0 cparasitic c=2f
XCW4   decp    0 cparasitic c=2f
XCW5   deco    0 cparasitic c=2f

* Trim code after the calibration: the logic's while sel is low, the bench's own (f4..f0) while
* sel is high, through the same bridge and buffers. The control script sets these sources.
Vsel   sel_src 0 0
Vf4    f4_src 0 0
Vf3    f3_src 0 0
Vf2    f2_src 0 0
Vf1    f1_src 0 0
Vf0    f0_src 0 0
Absel  [sel_src f4_src f3_src f2_src f1_src f0_src] [d_sel d_f4 d_f3 d_f2 d_f1 d_f0] cal_ctrl_in
Ainv   d_sel d_seln mux_inv
Ak4    [d_t4 d_seln] d_k4 mux_and
Ak3    [d_t3 d_seln] d_k3 mux_and
Ak2    [d_t2 d_seln] d_k2 mux_and
Ak1    [d_t1 d_seln] d_k1 mux_and
Ak0    [d_t0 d_seln] d_k0 mux_and
Ag4    [d_f4 d_sel] d_g4 mux_and
Ag3    [d_f3 d_sel] d_g3 mux_and
Ag2    [d_f2 d_sel] d_g2 mux_and
Ag1    [d_f1 d_sel] d_g1 mux_and
Ag0    [d_f0 d_sel] d_g0 mux_and
Ao4    [d_k4 d_g4] d_t4e mux_or
Ao3    [d_k3 d_g3] d_t3e mux_or
Ao2    [d_k2 d_g2] d_t2e mux_or
Ao1    [d_k1 d_g1] d_t1e mux_or
Ao0    [d_k0 d_g0] d_t0e mux_or

.csparam vhalf={vdd/2}
.csparam vfull={vdd}
.save v(xamp.inn) v(vfb) v(vref) v(comp) v(cal) v(t4) v(t3) v(t2) v(t1) v(t0)
.control
set num_threads=1
let ok = 1
stop when time = 6u
tran 0.5n 7u 0 2n
* the final code, as the logic left it at 6.0 us
let bits = (v(t4) gt vhalf) * 16 + (v(t3) gt vhalf) * 8 + (v(t2) gt vhalf) * 4 + (v(t1) gt vhalf) * 2 + (v(t0) gt vhalf)
let code = bits[length(bits) - 1]
* the bench's codes, code - 2 to code + 2; one outside 0..31 is not set and not read
let valid = vector(5)
let k = 0
while k < 5
  let target = code + k - 2
  let valid[k] = (target ge 0) * (target le 31)
  if valid[k] = 1
    let r = target
    let b4 = floor(r / 16)
    let r = r - 16 * b4
    let b3 = floor(r / 8)
    let r = r - 8 * b3
    let b2 = floor(r / 4)
    let r = r - 4 * b2
    let b1 = floor(r / 2)
    let b0 = r - 2 * b1
    let v4 = b4 * vfull
    let v3 = b3 * vfull
    let v2 = b2 * vfull
    let v1 = b1 * vfull
    let v0 = b0 * vfull
    alter vf4 dc = $&v4
    alter vf3 dc = $&v3
    alter vf2 dc = $&v2
    alter vf1 dc = $&v1
    alter vf0 dc = $&v0
    alter vsel dc = $&vfull
  end
  delete all
  if k < 4
    let tnext = 6.2u + k * 0.2u
    stop when time = $&tnext
  end
  resume
  let k = k + 1
end
* a failed meas keeps the value before it: each starts from -1, and a reading left there fails
let inn_raw = -1
let vref_raw = -1
let inn_cal = -1
let vref_cal = -1
let cal_end = -1
meas tran inn_raw  avg v(xamp.inn)  from=1.30u to=1.45u
meas tran vref_raw avg v(vref) from=1.30u to=1.45u
meas tran inn_cal  avg v(xamp.inn)  from=5.5u to=6.0u
meas tran vref_cal avg v(vref) from=5.5u to=6.0u
meas tran cal_end  when v(cal)=$&vhalf fall=last
let read = (inn_raw gt 0) * (vref_raw gt 0) * (inn_cal gt 0) * (vref_cal gt 0) * (cal_end gt 0)
if read = 1
  let vos_raw = 1e3 * (inn_raw - vref_raw)
  let vos_cal = 1e3 * abs(inn_cal - vref_cal)
  let cal_end_us = 1e6 * cal_end
  echo "vos_raw_mv = $&vos_raw"
  echo "vos_cal_mv = $&vos_cal"
  echo "cal_end_us = $&cal_end_us"
else
  let ok = 0
  echo "offset: a reading before 6.0 us failed; vos_raw_mv and vos_cal_mv not printed"
end
echo "code = $&code"
* the offsets at the bench's codes, and the code of least offset among them
let vos_k = vector(5)
let best = -1
let kbest = 0
let k = 0
foreach name lo2 lo1 fin hi1 hi2
  if valid[k] = 1
    let ta = 6.1u + k * 0.2u
    let tb = 6.2u + k * 0.2u
    let inn_k = -1
    let vref_k = -1
    meas tran inn_k  avg v(xamp.inn)  from=$&ta to=$&tb
    meas tran vref_k avg v(vref) from=$&ta to=$&tb
    if (inn_k gt 0) * (vref_k gt 0) = 1
      let vos_k[k] = 1e3 * (inn_k - vref_k)
      let mag = abs(vos_k[k])
      if best < 0
        let best = mag
        let kbest = k
      end
      if mag < best
        let best = mag
        let kbest = k
      end
      let vos_t = vos_k[k]
      echo "vos_{$name}_mv = $&vos_t"
    else
      let ok = 0
    end
  end
  let k = k + 1
end
let code_off = abs(kbest - 2)
if valid[2] = 0
  let ok = 0
end
if ok = 1
  echo "code_off = $&code_off"
else
  echo "offset: a reading at the stepped codes failed; code_off not printed"
end
.endc
.end
