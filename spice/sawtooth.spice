* ----------------------------------------------------------------
* sawtooth.spice  VIN-proportional ramp, held at base while CLK low
* ----------------------------------------------------------------
.subckt sawtooth CLK RAMP IB VIN GND SEGB

* bias mirror
XMB IB IB VIN VIN sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ 1 uA diode, long for matching
XMT TAIL IB VIN VIN sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         $ 1 uA OTA tail

* divider to VIN/5
XRD4 VIN D3 GND rhigh w=0.5u l=88u                                                          $ five equal 240 kohm units: ratio only
XRD3 D3 D2 GND rhigh w=0.5u l=88u
XRD2 D2 D1 GND rhigh w=0.5u l=88u
XRD1 D1 REF GND rhigh w=0.5u l=88u
XRD0 REF GND GND rhigh w=0.5u l=88u                                                         $ 1 uA at 1.2 V

* OTA forcing VIN/5 on X
XM1 N1 X TAIL VIN sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u           $ weak inversion: inputs at 0.22-0.26 V
XM2 G REF TAIL VIN sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM3 N1 N1 GND GND sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ long mirror: low systematic offset
XM4 G N1 GND GND sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCG G VIN cap_cmim w=20u l=20u                                                              $ 0.6 pF: dominant pole, G follows VIN steps

* V-to-I
XMR X G VIN VIN sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ 2 uA unit, L=4u for output resistance
XRR X GND GND rppd w=0.5u l=230u                                                            $ 120 kohm: 2 uA at 0.24 V

* ramp source and capacitor
* Slope follows the active switch width: segment A (35%) alone gets one unit of three.
XMSA RAMP G VIN VIN sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ unit A: 2 uA, always on
XMSB NB G VIN VIN sg13_lv_pmos w=4u l=4u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u           $ units B: 4 uA, steered
XCR RAMP GND cap_cmim w=13u l=13u                                                           $ 254 fF plus the comparator gates and wire

* steer B into RAMP (SEGB high) or into BASE (SEGB low)
* B's current reaches the base resistor either way: the base stays at 6 uA x 16 kohm.
XMN1 SEGBN SEGB VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN2 SEGBN SEGB GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMBN NB SEGB RAMP GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ transmission gate: RAMP spans 0.1-0.66 V
XMBP NB SEGBN RAMP VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMBB NB SEGBN BASE GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset to base while CLK low
XMI1 CLKB CLK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMI2 CLKB CLK GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMRS RAMP CLKB BASE GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 0.5 kohm: small against the base resistor
XRB BASE GND GND rppd w=1u l=62u                                                            $ 16 kohm: 6 uA gives 0.1 V base

* wire load
XP1 X GND cparasitic c=10f
XP2 G GND cparasitic c=5f
XP3 REF GND cparasitic c=5f
XP4 RAMP GND cparasitic c=5f
XP5 BASE GND cparasitic c=5f
XP6 CLKB GND cparasitic c=3f
XP7 TAIL GND cparasitic c=3f
XP8 N1 GND cparasitic c=3f
XP9 NB GND cparasitic c=3f
XP10 SEGBN GND cparasitic c=2f

* wire loads of the short internal nets
* Every net carries some capacitance; a net with none stalls the transient at a fast edge.
XCS1 D3 GND cparasitic c=1f
XCS2 D2 GND cparasitic c=1f
XCS3 D1 GND cparasitic c=1f
.ends sawtooth
