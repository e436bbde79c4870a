bias: start-up after enable and after a slow supply ramp, output currents
* case 1: VIN at vdd, EN rises at 0.2 us through a kit buffer
* case 2: VIN ramps 0 -> vdd in 20 us with EN tied to VIN
* each output loaded by a consumer's diode-connected PMOS, current read by a 0 V source
.include ../spice/bias.spice

* ---- case 1 ----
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
XLE1 LE1 LE1 VIN1 VIN1 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLC1 LC1 LC1 VIN1 VIN1 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLS1 LS1 LS1 VIN1 VIN1 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLD1 LD1 LD1 VIN1 VIN1 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLF1 LF1 LF1 VIN1 VIN1 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CL1 LE1 0 50f
CL2 LC1 0 50f
CL3 LS1 0 50f
CL4 LD1 0 50f
CL5 LF1 0 50f

* ---- case 2 ----
VS2 VS2 0 PWL(0 0 0.1u 0 20.1u {vdd})
RS2 VS2 VIN2 0.05
XB2 VIN2 E2 C2 S2 D2 F2 VIN2 0 bias
VMEA2 LE2 E2 0
VMCMP2 LC2 C2 0
VMSAW2 LS2 S2 0
VMDT2 LD2 D2 0
VMSS2 LF2 F2 0
XLE2 LE2 LE2 VIN2 VIN2 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLC2 LC2 LC2 VIN2 VIN2 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLS2 LS2 LS2 VIN2 VIN2 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLD2 LD2 LD2 VIN2 VIN2 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLF2 LF2 LF2 VIN2 VIN2 sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
CL6 LE2 0 50f
CL7 LC2 0 50f
CL8 LS2 0 50f
CL9 LD2 0 50f
CL10 LF2 0 50f

.save i(VMEA1) i(VMCMP1) i(VMSAW1) i(VMDT1) i(VMSS1) i(VMEA2) i(VMCMP2) i(VMSAW2) i(VMDT2) i(VMSS2) i(VS1) i(VS2)
.options method=gear reltol=1e-4
.tran 2n 22u

.control
set num_threads=1
run
let ok = 1
let tmax = 0
* case 1: settle from EN's rise; case 2: from VIN reaching vdd (20.1 us)
foreach c 1 2
  if $c = 1
    let t0 = 0.2u
  else
    let t0 = 20.1u
  end
  foreach o ea cmp saw dt ss
    let iv = i(VM{$o}{$c})
    meas tran ifin avg iv from=21.5u to=22u
    let lo = 0.9*ifin
    let hi = 1.1*ifin
    let tlo = -1
    let thi = 0
    meas tran tlo when iv=lo cross=last
    let imax = vecmax(iv)
    if imax > hi
      meas tran thi when iv=hi cross=last
    end
    if tlo < 0
      let ok = 0
    end
    let ts = tlo
    if thi > ts
      let ts = thi
    end
    let ts = ts - t0
    if ts > tmax
      let tmax = ts
    end
    if $c = 1
      let ib_ua = ifin*1e6
      echo "ib_{$o}_ua = $&ib_ua"
    end
  end
end
meas tran iq1 avg i(VS1) from=21.5u to=22u
let itot_ua = -iq1*1e6
echo "itot_ua = $&itot_ua"
let t_start_us = tmax*1e6
if ok = 1
  echo "t_start_us = $&t_start_us"
end
.endc
.end
