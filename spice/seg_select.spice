* ----------------------------------------------------------------
* seg_select.spice  hysteretic segment select on COMP, levels from VIN
* ----------------------------------------------------------------
.subckt seg_select COMP IB VIN GND SEGB

* bias mirror
XMB IB IB VIN VIN sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ 1 uA diode
XMT TAIL IB VIN VIN sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ 1 uA tail
XML OUT2 IB VIN VIN sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u       $ 0.5 uA second-stage load

* COMP filter
* 500 kohm x 0.3 pF = 150 ns, three clock periods: the clock ripple of COMP out
XRF COMP CF GND rhigh w=0.5u l=184u
XCF CF GND cap_cmim w=14u l=14u

* levels, 16 units of 150 kohm from VIN: 0.45 uA at 1.2 V
* tap 2/16: off level, tap 3/16: on level (ramp base is 0.08 VIN)
XRL1 L1 GND GND rhigh w=0.5u l=55u
XRL2 L2 L1 GND rhigh w=0.5u l=55u
XRL3 L3 L2 GND rhigh w=0.5u l=55u
XRL4 L4 L3 GND rhigh w=0.5u l=55u
XRL5 L5 L4 GND rhigh w=0.5u l=55u
XRL6 L6 L5 GND rhigh w=0.5u l=55u
XRL7 L7 L6 GND rhigh w=0.5u l=55u
XRL8 L8 L7 GND rhigh w=0.5u l=55u
XRL9 L9 L8 GND rhigh w=0.5u l=55u
XRL10 L10 L9 GND rhigh w=0.5u l=55u
XRL11 L11 L10 GND rhigh w=0.5u l=55u
XRL12 L12 L11 GND rhigh w=0.5u l=55u
XRL13 L13 L12 GND rhigh w=0.5u l=55u
XRL14 L14 L13 GND rhigh w=0.5u l=55u
XRL15 L15 L14 GND rhigh w=0.5u l=55u
XRL16 VIN L15 GND rhigh w=0.5u l=55u

* level select: positive feedback from SEGB
XSOFF L2 SEGI REF GND sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ B on: wait for the off level
XSON L3 SEGN REF GND sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ B off: wait for the on level

* first stage, PMOS pair: inputs at 0.1-0.3 V
XM1 N1 CF TAIL VIN sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u           $ weak inversion
XM2 OUT1 REF TAIL VIN sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3 N1 N1 GND GND sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM4 OUT1 N1 GND GND sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* second stage
XM5 OUT2 OUT1 GND GND sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ same density as XM3, XM4: low offset

* logic: SEGI = COMP above REF
XMI1 SEGI OUT2 VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2 SEGI OUT2 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI3 SEGN SEGI VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI4 SEGN SEGI GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMI5 SEGB SEGN VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ drives the core's B gating and the sawtooth
XMI6 SEGB SEGN GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load
XP1 CF GND cparasitic c=5f
XP2 REF GND cparasitic c=3f
XP3 TAIL GND cparasitic c=3f
XP4 N1 GND cparasitic c=2f
XP5 OUT1 GND cparasitic c=2f
XP6 OUT2 GND cparasitic c=2f
XP7 SEGI GND cparasitic c=2f
XP8 SEGN GND cparasitic c=2f
XP9 L2 GND cparasitic c=2f
XP10 L3 GND cparasitic c=2f

* wire loads of the short internal nets
XCS1 L1 GND cparasitic c=1f
XCS2 L4 GND cparasitic c=1f
XCS3 L5 GND cparasitic c=1f
XCS4 L6 GND cparasitic c=1f
XCS5 L7 GND cparasitic c=1f
XCS6 L8 GND cparasitic c=1f
XCS7 L9 GND cparasitic c=1f
XCS8 L10 GND cparasitic c=1f
XCS9 L11 GND cparasitic c=1f
XCS10 L12 GND cparasitic c=1f
XCS11 L13 GND cparasitic c=1f
XCS12 L14 GND cparasitic c=1f
XCS13 L15 GND cparasitic c=1f
.ends seg_select
