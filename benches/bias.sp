orange-lift bias: reference start-up and currents, EN step and VIN ramp
* case 1 (en): VIN at vdd, EN rises at 0.2 us through a kit buffer
* case 2 (ramp): VIN ramps 0 -> vdd from 0.1 to 20.1 us with EN tied to VIN
* Each output sinks from its consumer's input network (diode, mirror gates, hold capacitor),
* its current read by a 0 V source. Starts are fixed: EN's rise (0.2 us) and VIN reaching vdd
* (20.1 us). An output's final current is its mean over 21.5-22 us; it must lie in the design
* band, 0.7-1.3 uA (1 uA each; 0.73-1.25 uA over the four corners). Its start time is the first
* sample after its last one outside 10% of final at or after the start (0 if it never leaves
* that band after the start). t_start_us, the larger of the two cases, is printed only when all
* ten outputs lie in the design band and settle before the run ends; otherwise a line names the
* output and no t_start_us is printed.
* Figures: t_start_us; t_start_en_us, t_start_ramp_us; ib_min_ua, ib_max_ua over both cases;
* ib_<output>_en_ua, ib_<output>_ramp_ua; vin_on_v (ramp case: VIN from which every output stays
* within 10% of final); itot_ua (case 1 supply current, outputs included).
.include ../spice/bias.spice

* ---- consumers' bias inputs; mirror drains at their sources: gate load, no current ----
* error_amp: diode, its three 2u/1u mirrors as one, the dead-zone source
.subckt ld_ea IB VIN
XD IB IB VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1 VIN IB VIN VIN sg13_lv_pmos w=6u l=1u ng=3 as=2.04p ad=2.04p ps=14.04u pd=14.04u
XM2 VIN IB VIN VIN sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends ld_ea
* pwm_comparator: diode, 10 uA tail (sizes.spice: 10 x 4.01 um)
.subckt ld_cmp IB VIN
XD IB IB VIN VIN sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM1 VIN IB VIN VIN sg13_lv_pmos w=40.1u l=1u ng=10 as=8.1804p ad=6.817p ps=52.2u pd=43.5u
.ends ld_cmp
* sawtooth: diode, the tail's mirror and the 4 uA base source
.subckt ld_saw IB VIN
XD IB IB VIN VIN sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1 VIN IB VIN VIN sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 VIN IB VIN VIN sg13_lv_pmos w=4u l=2u ng=4 as=1.02p ad=0.68p ps=7.36u pd=5.36u
.ends ld_saw
* dead_time: diode, its two 6 uA starved pull-ups as one, 5 fF
.subckt ld_dt IB VIN
XD IB IB VIN VIN sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM1 VIN IB VIN VIN sg13_lv_pmos w=12u l=1u ng=2 as=4.08p ad=4.08p ps=25.36u pd=25.36u
XP IB 0 cparasitic c=5f
.ends ld_dt
* soft_start with SS_GO low: degenerated diode, ramp mirror, and through the hold switch
* the 1 pF hold capacitor to VIN and the output mirror's gate
.subckt ld_ss IB VIN
XRD VIN SD 0 rppd w=0.5u l=192u
XD IB IB SD VIN sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMK SD IB SD VIN sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSH IB VIN VC 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XCSS VIN VC cap_cmim w=26u l=26u
XCW VC 0 cparasitic c=10f
XRO VIN SO 0 rppd w=0.5u l=96u
XMO SO VC SO VIN sg13_lv_pmos w=2u l=2u ng=2 as=0.51p ad=0.34p ps=4.7u pd=2.68u
XCS SO 0 cparasitic c=5f
XCD SD 0 cparasitic c=5f
.ends ld_ss

* ---- case 1: EN step ----
VS1 VS1 0 {vdd}
RS1 VS1 VIN1 0.05
VA1 ENA 0 PWL(0 0 0.2u 0 0.2005u {vdd})
XBUF EN1 ENA VIN1 0 sg13g2_buf_1
XB1 EN1 E1 C1 S1 D1 F1 VIN1 0 bias
VMEA1 LE1 E1 0
VMCMP1 LC1 C1 0
VMSAW1 LS1 S1 0
VMDT1 LD1 D1 0
VMSS1 LF1 F1 0
XLE1 LE1 VIN1 ld_ea
XLC1 LC1 VIN1 ld_cmp
XLS1 LS1 VIN1 ld_saw
XLD1 LD1 VIN1 ld_dt
XLF1 LF1 VIN1 ld_ss
* wire of each bias line
CW1 LE1 0 50f
CW2 LC1 0 50f
CW3 LS1 0 50f
CW4 LD1 0 50f
CW5 LF1 0 50f

* ---- case 2: VIN ramp, EN tied to VIN ----
VS2 VS2 0 PWL(0 0 0.1u 0 20.1u {vdd})
RS2 VS2 VIN2 0.05
XB2 VIN2 E2 C2 S2 D2 F2 VIN2 0 bias
VMEA2 LE2 E2 0
VMCMP2 LC2 C2 0
VMSAW2 LS2 S2 0
VMDT2 LD2 D2 0
VMSS2 LF2 F2 0
XLE2 LE2 VIN2 ld_ea
XLC2 LC2 VIN2 ld_cmp
XLS2 LS2 VIN2 ld_saw
XLD2 LD2 VIN2 ld_dt
XLF2 LF2 VIN2 ld_ss
CW6 LE2 0 50f
CW7 LC2 0 50f
CW8 LS2 0 50f
CW9 LD2 0 50f
CW10 LF2 0 50f

.save i(VMEA1) i(VMCMP1) i(VMSAW1) i(VMDT1) i(VMSS1) i(VMEA2) i(VMCMP2) i(VMSAW2) i(VMDT2) i(VMSS2) i(VS1) v(VIN2)
.options method=gear reltol=1e-4
.tran 2n 22u

.control
set num_threads=1
run
* design current and band of every output
let ib_des = 1u
let ib_lo = 0.7*ib_des
let ib_hi = 1.3*ib_des
let tend = vecmax(time)
let ok = 1
let ib_min = 1
let ib_max = -1
let tl_ramp = 0
let tmax = 0
foreach n 1 2
  if $n = 1
    set c = en
    let t0 = 0.2u
  else
    set c = ramp
    let t0 = 20.1u
  end
  let okc = 1
  let tc = 0
  foreach o ea cmp saw dt ss
    let iv = i(VM{$o}{$n})
    * a failed meas keeps the old value: -1 A is out of band
    let ifin = -1
    meas tran ifin avg iv from=21.5u to=22u
    let ib_ua = ifin*1e6
    echo "ib_{$o}_{$c}_ua = $&ib_ua"
    if ifin < ib_min
      let ib_min = ifin
    end
    if ifin > ib_max
      let ib_max = ifin
    end
    if ifin < ib_lo
      let okc = 0
      echo "bias: $o, case $c: $&ib_ua uA, below the design band"
    end
    if ifin > ib_hi
      let okc = 0
      echo "bias: $o, case $c: $&ib_ua uA, above the design band"
    end
    * last sample outside 10% of final, from the start on
    let outb = (iv lt 0.9*ifin) or (iv gt 1.1*ifin)
    let tlast = vecmax(outb*(time ge t0)*time)
    let ts = 0
    if tlast >= tend
      let okc = 0
      echo "bias: $o, case $c: outside 10% of final at the end of the run"
    end
    if tlast > 0
      * first sample after it: earlier samples pushed 1 s out
      let ts = vecmin(time + (time le tlast)) - t0
    end
    if ts > tc
      let tc = ts
    end
    * ramp case: the whole run, entries inside the ramp included
    if $n = 2
      let tl = vecmax(outb*time)
      if tl > tl_ramp
        let tl_ramp = tl
      end
    end
  end
  let tc_us = tc*1e6
  if okc = 1
    echo "t_start_{$c}_us = $&tc_us"
  else
    let ok = 0
    echo "bias: case $c has an output out of its band: no start time"
  end
  if tc > tmax
    let tmax = tc
  end
end
let ib_min_ua = ib_min*1e6
let ib_max_ua = ib_max*1e6
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
* VIN is non-decreasing: the lowest VIN after the last exit
let vin_on_v = vecmin(v(vin2) + 100*(time le tl_ramp))
echo "vin_on_v = $&vin_on_v"
* a failed meas would print -1e6
let iq1 = 1
meas tran iq1 avg i(VS1) from=21.5u to=22u
let itot_ua = -iq1*1e6
echo "itot_ua = $&itot_ua"
let t_start_us = tmax*1e6
if ok = 1
  echo "t_start_us = $&t_start_us"
end
.endc
.end
