por: power-on reset thresholds, hysteresis, filter, missing reference, supply current
* case A: VIN 0 -> 0.94 V in 20 us, then 2 mV/us to 1.06 V (release), vdd; a 200 ns dip to
*         0.6 V at 90 us and a 400 ns dip to 0.8 V at 95 us (both must pass), a 4 us dip to
*         0.8 V at 100 us (must reset); 0.96 -> 0.84 V at 2 mV/us from 111 us (fall); 1.32 V
*         from 175 us (current at the top of the range)
* case B: VIN 0 -> vdd in 2 us with VREF at 0 until 30 us, then VREF 0 -> 0.8 V in 40 us
* case C: VIN 0 -> vdd in 20 us with VREF present (the slow-ramp start)
* VREF 0.8 V through 10 kohm in every case; PORN is judged against VIN / 2 (the logic's view)
.include ../spice/por.spice

* ---- case A ----
VSA VSA 0 PWL(0 0 20u 0.94 80u 1.06 81u {vdd} 90u {vdd} 90.01u 0.6 90.19u 0.6 90.2u {vdd}
+              95u {vdd} 95.01u 0.8 95.39u 0.8 95.4u {vdd} 100u {vdd} 100.01u 0.8 104u 0.8 104.01u {vdd} 110u {vdd} 111u 0.96 171u 0.84
+              175u 1.32 185u 1.32)
RSA VSA VINA 0.05
VRA VRA 0 0.8
RRA VRA VREFA 10k
XA VINA VREFA 0 PORNA por
CLA PORNA 0 10f

* ---- case B ----
VSB VSB 0 PWL(0 0 2u {vdd})
RSB VSB VINB 0.05
VRB VRB 0 PWL(0 0 30u 0 70u 0.8)
RRB VRB VREFB 10k
XB VINB VREFB 0 PORNB por
CLB PORNB 0 10f

* ---- case C ----
VSC VSC 0 PWL(0 0 20u {vdd})
RSC VSC VINC 0.05
VRC VRC 0 0.8
RRC VRC VREFC 10k
XC VINC VREFC 0 PORNC por
CLC PORNC 0 10f

.save v(VINA) v(PORNA) v(VINB) v(VREFB) v(PORNB) v(VINC) v(PORNC) i(VSA) i(VSB) i(VRA)
.options method=gear reltol=1e-4
.tran 10n 185u 0 50n

.control
set num_threads=1
run
let ok = 1
* a run that stopped early prints no figure
let tend = time[length(time) - 1]
if tend < 184.9u
  let ok = 0
  let tend_us = 1e6 * tend
  echo "por: the run stopped at $&tend_us us"
else
  let da = v(PORNA) - 0.5 * v(VINA)
  let db = v(PORNB) - 0.5 * v(VINB)
  let dc = v(PORNC) - 0.5 * v(VINC)
  let ra = v(PORNA) / (v(VINA) + 1e-6)

  * thresholds on the slow ramps (a failed measure keeps its old value: start from -1)
  let t_up = -1
  let t_dn = -1
  meas tran t_up when da=0 rise=1
  meas tran t_dn when da=0 fall=1 from=110u
  if t_up > 0
    meas tran vrise find v(VINA) at=t_up
    echo "vrise_v = $&vrise"
  else
    let ok = 0
    echo "por: no release on the slow ramp"
  end
  if t_dn > 0
    meas tran vfall find v(VINA) at=t_dn
    echo "vfall_v = $&vfall"
  else
    let ok = 0
    echo "por: no reset on the falling ramp"
  end
  if t_up > 0
    if t_dn > 0
      let hyst = 1e3 * (vrise - vfall)
      echo "hyst_mv = $&hyst"
    end
  end

  * PORN while VIN rises from 0 to 0.94 V: largest level, and largest fraction of VIN above 0.3 V
  meas tran porn_pre max v(PORNA) from=0 to=20u
  meas tran frac_pre max ra from=6.4u to=20u
  echo "porn_pre_max_v = $&porn_pre"
  echo "porn_pre_frac = $&frac_pre"

  * filter: lowest PORN / VIN from each short dip until the next; the long dip's reset delay
  meas tran frac_200 min ra from=90u to=94.9u
  meas tran frac_400 min ra from=95u to=99.9u
  echo "glitch200_min_frac = $&frac_200"
  echo "glitch400_min_frac = $&frac_400"
  let t_rst = -1
  meas tran t_rst when da=0 fall=1 from=100u
  if t_rst > 100u
    let t_reset_ns = 1e9 * (t_rst - 100u)
    echo "t_reset_ns = $&t_reset_ns"
  else
    let ok = 0
    echo "por: the 4 us dip did not reset"
  end

  * missing reference: PORN with VREF at 0, then VREF at the release
  meas tran porn_noref max v(PORNB) from=3u to=30u
  let porn_noref_mv = 1e3 * porn_noref
  echo "porn_noref_max_mv = $&porn_noref_mv"
  let t_ref = -1
  meas tran t_ref when db=0 rise=1 from=30u
  if t_ref > 30u
    meas tran vref_rel find v(VREFB) at=t_ref
    echo "vref_rel_v = $&vref_rel"
  else
    let ok = 0
    echo "por: no release after VREF came up"
  end

  * the 20 us ramp: VIN at the release
  let t_c = -1
  meas tran t_c when dc=0 rise=1
  if t_c > 0
    meas tran vrel_c find v(VINC) at=t_c
    echo "vrel_ramp20_v = $&vrel_c"
  else
    let ok = 0
    echo "por: no release on the 20 us ramp"
  end

  * supply current: released at vdd (case A), in reset with VREF missing (case B), released at 1.32 V
  meas tran ia avg i(VSA) from=85u to=90u
  meas tran ib avg i(VSB) from=20u to=30u
  meas tran ih avg i(VSA) from=180u to=185u
  let idd = -1e6 * ia
  let idd_noref = -1e6 * ib
  let idd_132 = -1e6 * ih
  echo "idd_ua = $&idd"
  echo "idd_noref_ua = $&idd_noref"
  echo "idd_132_ua = $&idd_132"
  * current drawn from VREF (gates only)
  meas tran iref avg i(VRA) from=85u to=90u
  let iref_pa = 1e12 * abs(iref)
  echo "iref_pa = $&iref_pa"
end
if ok = 0
  echo "por: a measurement failed"
end
.endc
.end
