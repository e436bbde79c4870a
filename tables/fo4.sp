* ------------------------------------------------------------------------------------------
* fo4.sp  fan-out-of-4 inverter delay, lv and hv
* ------------------------------------------------------------------------------------------
* corner.spice comes from orange_lift/tables.py. Five unit inverters in a chain, each loaded
* by three more; the third is measured. lv unit: 1/2 um at 0.13 um, hv unit: 1/2 um at
* 0.45/0.4 um. The input edge passes two stages before the measured one.
.include corner.spice
.param vlv=1.2 vhv=2.2

.subckt inv_lv in out vdd gnd
XN out in gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP out in vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XW out gnd cparasitic c=1f
.ends inv_lv

.subckt inv_hv in out vdd gnd
XN out in gnd gnd sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP out in vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XW out gnd cparasitic c=1f
.ends inv_hv


* lv chain on VIN
VLV  vl 0 {vlv}
VINL al_src 0 pulse(0 {vlv} 1n 0.1n 0.1n 4.9n 10n)
RINL al_src al0 200
XL1  al0 al1 vl 0 inv_lv
XL2  al1 al2 vl 0 inv_lv
XL3  al2 al3 vl 0 inv_lv
XL4  al3 al4 vl 0 inv_lv
XL5  al4 al5 vl 0 inv_lv
XL6  al5 al6 vl 0 inv_lv
XD1a al1 dl1a vl 0 inv_lv
XD1b al1 dl1b vl 0 inv_lv
XD1c al1 dl1c vl 0 inv_lv
XD2a al2 dl2a vl 0 inv_lv
XD2b al2 dl2b vl 0 inv_lv
XD2c al2 dl2c vl 0 inv_lv
XD3a al3 dl3a vl 0 inv_lv
XD3b al3 dl3b vl 0 inv_lv
XD3c al3 dl3c vl 0 inv_lv
XD4a al4 dl4a vl 0 inv_lv
XD4b al4 dl4b vl 0 inv_lv
XD4c al4 dl4c vl 0 inv_lv
XD5a al5 dl5a vl 0 inv_lv
XD5b al5 dl5b vl 0 inv_lv
XD5c al5 dl5c vl 0 inv_lv

* hv chain on the drive rail
VHV  vh 0 {vhv}
VINH ah_src 0 pulse(0 {vhv} 1n 0.1n 0.1n 4.9n 10n)
RINH ah_src ah0 200
XH1  ah0 ah1 vh 0 inv_hv
XH2  ah1 ah2 vh 0 inv_hv
XH3  ah2 ah3 vh 0 inv_hv
XH4  ah3 ah4 vh 0 inv_hv
XH5  ah4 ah5 vh 0 inv_hv
XH6  ah5 ah6 vh 0 inv_hv
XE1a ah1 dh1a vh 0 inv_hv
XE1b ah1 dh1b vh 0 inv_hv
XE1c ah1 dh1c vh 0 inv_hv
XE2a ah2 dh2a vh 0 inv_hv
XE2b ah2 dh2b vh 0 inv_hv
XE2c ah2 dh2c vh 0 inv_hv
XE3a ah3 dh3a vh 0 inv_hv
XE3b ah3 dh3b vh 0 inv_hv
XE3c ah3 dh3c vh 0 inv_hv
XE4a ah4 dh4a vh 0 inv_hv
XE4b ah4 dh4b vh 0 inv_hv
XE4c ah4 dh4c vh 0 inv_hv
XE5a ah5 dh5a vh 0 inv_hv
XE5b ah5 dh5b vh 0 inv_hv
XE5c ah5 dh5c vh 0 inv_hv

.control
set num_threads=1
foreach supply 0 1 2
  if $supply = 0
    alterparam vlv = 1.08
    alterparam vhv = 1.9
  end
  if $supply = 1
    alterparam vlv = 1.2
    alterparam vhv = 2.2
  end
  if $supply = 2
    alterparam vlv = 1.32
    alterparam vhv = 2.5
  end
  reset
  save al2 al3 ah2 ah3 vl vh
  tran 10p 10n
  let hl = v(vl)[0] / 2
  let hh = v(vh)[0] / 2
  let lv_rise = -1
  let lv_fall = -1
  let hv_rise = -1
  let hv_fall = -1
  meas tran lv_rise trig v(al2) val=hl fall=1 targ v(al3) val=hl rise=1
  meas tran lv_fall trig v(al2) val=hl rise=1 targ v(al3) val=hl fall=1
  meas tran hv_rise trig v(ah2) val=hh fall=1 targ v(ah3) val=hh rise=1
  meas tran hv_fall trig v(ah2) val=hh rise=1 targ v(ah3) val=hh fall=1
  let vlv_v = v(vl)[0]
  let vhv_v = v(vh)[0]
  echo "fo4 lv $&vlv_v $&lv_rise $&lv_fall"
  echo "fo4 hv $&vhv_v $&hv_rise $&hv_fall"
end
.endc
.end
