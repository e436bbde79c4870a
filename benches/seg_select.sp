* ----------------------------------------------------------------
* seg_select.sp  segment select and sawtooth, COMP swept up and down
* ----------------------------------------------------------------
* Standalone deck, not a sign-off bench: run in plain ngspice (PDK=ihp-sg13g2) from a folder
* two levels below the root, such as build/seg/typical/, that holds the kit's .spiceinit and a
* corner.spice (model libraries and .temp); the run of it so far is listed in signoff/pending.
* Three copies at VIN = 1.08, 1.2, 1.32 V. Each: sawtooth, pwm_comparator and seg_select;
* COMP swept 0.06 -> 0.24 -> 0.06 x VIN in 24 us legs through 10 kohm; CLK 20 MHz through 200 ohm.
* The sawtooth's SEGB follows seg_select, as in the converter.
.include corner.spice
.include ../spice/sawtooth.spice
.include ../spice/pwm_comparator.spice
.include ../spice/seg_select.spice

.param v1=1.08 v2=1.2 v3=1.32

* ---- VIN = 1.08 V ----
VS1   VS1 0 {v1}
VQ1   VQ1 0 {v1}
VC1   VC1 0 {v1}
ISAW1 IBS1 0 1u
ICMP1 IBC1 0 1u
ISEG1 IBG1 0 1u
VCK1  CKS1 0 PULSE(0 {v1} 20n 1n 1n 24n 50n)
RCK1  CKS1 CLK1 200
VCO1  COS1 0 PWL(0 {0.06*v1} 1u {0.06*v1} 25u {0.24*v1} 49u {0.06*v1})
RCO1  COS1 COMP1 10k
CCO1  COMP1 0 20f
XSAW1 CLK1 RAMP1 IBS1 VS1 0 SEGB1 sawtooth
XCMP1 RAMP1 COMP1 CLK1 PWM1 IBC1 VC1 0 pwm_comparator
XSEG1 COMP1 IBG1 VQ1 0 SEGB1 seg_select
CRA1  RAMP1 0 10f
CSB1  SEGB1 0 30f
CPW1  PWM1 0 10f

* ---- VIN = 1.2 V ----
VS2   VS2 0 {v2}
VQ2   VQ2 0 {v2}
VC2   VC2 0 {v2}
ISAW2 IBS2 0 1u
ICMP2 IBC2 0 1u
ISEG2 IBG2 0 1u
VCK2  CKS2 0 PULSE(0 {v2} 20n 1n 1n 24n 50n)
RCK2  CKS2 CLK2 200
VCO2  COS2 0 PWL(0 {0.06*v2} 1u {0.06*v2} 25u {0.24*v2} 49u {0.06*v2})
RCO2  COS2 COMP2 10k
CCO2  COMP2 0 20f
XSAW2 CLK2 RAMP2 IBS2 VS2 0 SEGB2 sawtooth
XCMP2 RAMP2 COMP2 CLK2 PWM2 IBC2 VC2 0 pwm_comparator
XSEG2 COMP2 IBG2 VQ2 0 SEGB2 seg_select
CRA2  RAMP2 0 10f
CSB2  SEGB2 0 30f
CPW2  PWM2 0 10f

* ---- VIN = 1.32 V ----
VS3   VS3 0 {v3}
VQ3   VQ3 0 {v3}
VC3   VC3 0 {v3}
ISAW3 IBS3 0 1u
ICMP3 IBC3 0 1u
ISEG3 IBG3 0 1u
VCK3  CKS3 0 PULSE(0 {v3} 20n 1n 1n 24n 50n)
RCK3  CKS3 CLK3 200
VCO3  COS3 0 PWL(0 {0.06*v3} 1u {0.06*v3} 25u {0.24*v3} 49u {0.06*v3})
RCO3  COS3 COMP3 10k
CCO3  COMP3 0 20f
XSAW3 CLK3 RAMP3 IBS3 VS3 0 SEGB3 sawtooth
XCMP3 RAMP3 COMP3 CLK3 PWM3 IBC3 VC3 0 pwm_comparator
XSEG3 COMP3 IBG3 VQ3 0 SEGB3 seg_select
CRA3  RAMP3 0 10f
CSB3  SEGB3 0 30f
CPW3  PWM3 0 10f

.save v(RAMP1) v(RAMP2) v(RAMP3) v(COMP1) v(COMP2) v(COMP3) v(SEGB1) v(SEGB2) v(SEGB3)
+ v(PWM1) v(PWM2) v(PWM3) v(CLK1) v(CLK2) v(CLK3) i(VS1) i(VS2) i(VS3) i(VQ1) i(VQ2) i(VQ3)
.options method=gear reltol=1e-4
.tran 0.2n 49u 0 0.5n

.control
set num_threads=1
run
let ok = 1
let vdd = vector(3)
let vdd[0] = 1.08
let vdd[1] = 1.2
let vdd[2] = 1.32
let amp = vector(3)
foreach i 1 2 3
  let k = $i - 1
  let vi = vdd[k]
  let vh = vi/2
* ramp with segment A alone (COMP low, SEGB low) and with A+B (COMP high)
  meas tran base_a min v(RAMP$i) from=1.5u to=2u
  meas tran peak_a max v(RAMP$i) from=1.5u to=2u
  meas tran base_ab min v(RAMP$i) from=24.5u to=25u
  meas tran peak_ab max v(RAMP$i) from=24.5u to=25u
  meas tran segb_mid find v(SEGB$i) at=25u
  meas tran segb_start find v(SEGB$i) at=1u
* thresholds
  let t_on = -1
  let t_off = -1
  meas tran t_on when v(SEGB$i)=vh rise=1
  meas tran t_off when v(SEGB$i)=vh fall=1
  meas tran n_on when v(SEGB$i)=vh rise=2
  meas tran comp_on find v(COMP$i) at=t_on
  meas tran comp_off find v(COMP$i) at=t_off
  let ta = t_on - 0.6u
  let tb = t_on - 0.1u
  meas tran pwm_on avg v(PWM$i) from=$&ta to=$&tb
  let ta = t_off - 0.6u
  let tb = t_off - 0.1u
  meas tran pwm_off avg v(PWM$i) from=$&ta to=$&tb
* currents: seg_select (its 1 uA IB included) and sawtooth, SEGB low and high
  meas tran iq_lo avg i(VQ$i) from=1u to=2u
  meas tran iq_hi avg i(VQ$i) from=24u to=25u
  meas tran is_lo avg i(VS$i) from=1u to=2u
  meas tran is_hi avg i(VS$i) from=24u to=25u
  let amp_a = peak_a - base_a
  let amp_ab = peak_ab - base_ab
  let amp[k] = amp_ab / vi
  let k_ramp = amp_a / amp_ab
  let u_on = (comp_on - base_a) / amp_ab
  let u_off = (comp_off - base_ab) / amp_ab
  let ratio = u_on / u_off
  let duty_a_on = 100 * pwm_on / vi
  let duty_ab_off = 100 * pwm_off / vi
  let iseg_ua = -1e6 * max(iq_lo, iq_hi)
  let isaw_ua = -1e6 * max(is_lo, is_hi)
  if t_on < 0
    let ok = 0
  end
  if t_off < 0
    let ok = 0
  end
  if n_on > 0
    let ok = 0
    echo "vin $&vi: SEGB rose twice"
  end
  if segb_start > vh
    let ok = 0
  end
  if segb_mid < vh
    let ok = 0
  end
  if ratio < 1.5
    let ok = 0
  end
  echo "vin $&vi: base_v = $&base_ab, peak_a_v = $&peak_a, peak_ab_v = $&peak_ab, amp_a/amp_ab = $&k_ramp"
  echo "vin $&vi: comp_on_v = $&comp_on, comp_off_v = $&comp_off, u_on = $&u_on, u_off = $&u_off, ratio = $&ratio"
  echo "vin $&vi: duty_a_at_on_pct = $&duty_a_on, duty_ab_at_off_pct = $&duty_ab_off"
  echo "vin $&vi: iseg_ua = $&iseg_ua, isaw_ua = $&isaw_ua"
end
let amp_spread_pct = 100 * (vecmax(amp) / vecmin(amp) - 1)
echo "amp_ab/vin spread over VIN = $&amp_spread_pct %"
if ok = 1
  echo "seg_bench = pass"
else
  echo "seg_bench = FAIL"
end
.endc
.end
