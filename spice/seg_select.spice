* ----------------------------------------------------------------
* seg_select.spice  segment B off at the top of the supply range
* ----------------------------------------------------------------
.subckt seg_select VIN VREF READY GND SEGB
* SEGB low (segment B off) once READY is high while VIN lies above 1.26 V, back on below 1.23 V,
* as VIN's level settles over about 10 us. B stays on until READY: in the first cycles after
* HOLD segment A alone drops so much across S2c that its junction at C2T conducts (0.47 V at
* slow_hot, 1.32 V, 0.5 mA). At 1.32 V segment A alone carries 0.5 mA, and B's gate drive is the
* largest loss there that does not scale with the load. The filter keeps the segments as they
* are through a line transient of a few us: a change of segments there moved the output by
* 20-40 mV of its own (line runs at 1.2 and 1.32 V with a 1 us filter). Self-biased from VIN,
* as the power-on reset; VREF reaches gates only.

* divider, 63 units of 54 kohm (rhigh 0.5 x 20 um): 3.4 Mohm, 0.39 uA at 1.32 V
* taps counted from GND: 40 (rising, 1.26 V) and 41 (falling, 1.23 V)
XRD1 T40 GND GND rhigh w=0.5u l=800u                                                        $ 40 units
XRD2 T41 T40 GND rhigh w=0.5u l=20u                                                         $ 1 unit
XRD3 VIN T41 GND rhigh w=0.5u l=440u                                                        $ 22 units

* self-bias: (VIN - VGS) / 5 Mohm, 0.2 uA at 1.2 V
XRB VIN NB GND rhigh w=0.5u l=1690u                                                         $ 5 Mohm
XMB NB NB GND GND sg13_lv_nmos w=2u l=4u ng=4 as=0.51p ad=0.34p ps=5.04u pd=3.36u           $ 4 units; L = 4 um against DIBL

* tap select from the state: low taps while VIN is taken as high
XS1N T40 HB TS GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1P T40 H TS VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2N T41 H TS GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2P T41 HB TS VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* filter: 4 Mohm and the divider's 0.9 Mohm into 2 pF, about 10 us
XRF TS IN GND rhigh w=0.5u l=1470u                                                          $ 4 Mohm
XCF IN GND cap_cmim w=36.5u l=36.5u                                                         $ 2 pF

* comparator: C high while IN > VREF (VIN high)
* diode on the VREF side: with VREF missing the mirror holds O1 high and C low (B on)
XM1 O1 IN S1 GND sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           $ weak inversion; 4 um2 for matching
XM2 D1 VREF S1 GND sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 D1 D1 VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 O1 D1 VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 S1 NB GND GND sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u           $ tail, 2 units
* second stage: twice the load PMOS against the whole tail: trips with O1 at D1
XM6 C O1 VIN VIN sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XM7 C NB GND GND sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u           $ 2 units

* state: HB = not C, H = C
XI1 HB C VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2 HB C GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI3 H HB VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI4 H HB GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SEGB = not (H and READY): drives the core's B gating and the sawtooth
XN1 SEGB H VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3 SEGB READY VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2 SEGB H NS GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.17p ps=2.68u pd=1.68u         $ stack of two: twice the width
XN4 NS READY GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.17p ps=2.68u pd=1.68u

* wire loads
XP1 IN GND cparasitic c=5f
XP2 O1 GND cparasitic c=3f
XP3 D1 GND cparasitic c=3f
XP4 C GND cparasitic c=5f
XP5 SEGB GND cparasitic c=10f

* wire loads of the short internal nets
* Every net carries some capacitance; a net with none stalls the transient at a fast edge.
XCS1 T40 GND cparasitic c=2f
XCS2 T41 GND cparasitic c=2f
XCS3 NB GND cparasitic c=2f
XCS4 S1 GND cparasitic c=1f
XCS5 HB GND cparasitic c=5f
XCS6 H GND cparasitic c=5f
XCS7 TS GND cparasitic c=2f
XCS8 NS GND cparasitic c=2f
.ends seg_select
