* ----------------------------------------------------------------
* por.spice  power-on reset: VIN against VREF, hysteresis, filter
* ----------------------------------------------------------------
.subckt por VIN VREF GND PORN
* PORN low (reset) until VIN passes 43/34 VREF (1.01 V) with VREF above 23/43 VIN; then high
* until VIN falls below 43/38 VREF (0.905 V) or VREF below 20/43 VIN. Self-biased from VIN,
* no enable. VREF reaches gates only.
* Both tests are ratios: a reference that is up only in part but above 23/43 VIN releases at
* 43/34 of its own level (0.76 V for a VREF of 0.6 V).

* divider, 43 units of 93 kohm (rhigh 0.5 x 31.5 um): 4.0 Mohm, 0.33 uA at 1.32 V
* taps counted from GND: 20, 23, 34, 38
XRD1 T20 GND GND rhigh w=0.5u l=630u                                                       $ 20 units
XRD2 T23 T20 GND rhigh w=0.5u l=94.5u                                                      $ 3 units
XRD3 T34 T23 GND rhigh w=0.5u l=346.5u                                                     $ 11 units
XRD4 T38 T34 GND rhigh w=0.5u l=126u                                                       $ 4 units
XRD5 VIN T38 GND rhigh w=0.5u l=157.5u                                                     $ 5 units

* self-bias, no enable: (VIN - VGS) / 5 Mohm, 0.2 uA at 1.2 V
XRB VIN NB GND rhigh w=0.5u l=1690u                                                         $ 5 Mohm
XMB NB NB GND GND sg13_lv_nmos w=2u l=4u ng=4 as=0.51p ad=0.34p ps=5.04u pd=3.36u           $ 4 units; L = 4 um against DIBL

* tap select from the filtered state: reset taps 34 and 23, released taps 38 and 20
* Gates only behind them, so their resistance sets no error. Switched after the filter, a
* short dip leaves the released taps in place: the comparators return with 0.15 V to spare at 1.08 V.
XS1N T34 PB IN1 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1P T34 PORN IN1 VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2N T38 PORN IN1 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2P T38 PB IN1 VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3N T23 PB IN2 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3P T23 PORN IN2 VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS4N T20 PORN IN2 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS4P T20 PB IN2 VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* comparator 1: C1 high while IN1 > VREF (VIN high enough)
* diode on the VREF side: with VREF above IN1 the mirror holds O1 high, at any current
XM1 O1 IN1 S1 GND sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u         $ weak inversion; 4 um2 for matching
XM2 D1 VREF S1 GND sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 D1 D1 VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ W/L 2: VSG near 0.3 V; 2 um2: O1 light, fast
XM4 O1 D1 VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 S1 NB GND GND sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u           $ tail, 2 units
* second stage: twice the load PMOS against the whole tail: trips with O1 at D1
XM6 C1 O1 VIN VIN sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XM7 C1 NB GND GND sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u           $ 2 units

* comparator 2: C2 high while VREF > IN2 (reference present)
* diode on the tap side: with VREF missing the mirror holds O2 high and C2 low
XM11 O2 VREF S2 GND sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM12 D2 IN2 S2 GND sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM13 D2 D2 VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM14 O2 D2 VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM15 S2 NB GND GND sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u
XM16 C2 O2 VIN VIN sg13_lv_pmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XM17 C2 NB GND GND sg13_lv_nmos w=1u l=4u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u

* X = not (C1 and C2): high asks for reset; Y = not X
XNP1 X C1 VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNP2 X C2 VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNN1 X C1 NX GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNN2 NX C2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIY1 Y X VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIY2 Y X GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* filter: 2 Mohm x 0.25 pF, tau 0.5 us both ways
* F starts at GND with the cap, so PORN is low from VIN = 0
XRF Y F GND rhigh w=0.5u l=676u                                                             $ 2 Mohm
XCF F GND cap_cmim w=12.9u l=12.9u                                                          $ 0.25 pF

* F to PB: one inverter, PB high while reset
* One 1 um PMOS holds PB at VIN while VIN rises through the region where transistors barely
* conduct (a Schmitt's two-PMOS stack let PB lag a 47 mV/us ramp by 0.1 V near 0.25 V, and its
* snap stopped mismatch runs). The comparators carry the hysteresis; F is a clean RC edge.
XT1 PB F VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT2 PB F GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output
XO1 PORN PB VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XO2 PORN PB GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
XW1 IN1 GND cparasitic c=2f
XW2 IN2 GND cparasitic c=2f
XW3 NB GND cparasitic c=3f
XW4 O1 GND cparasitic c=2f
XW5 O2 GND cparasitic c=2f
XW6 C1 GND cparasitic c=2f
XW7 C2 GND cparasitic c=2f
XW8 X GND cparasitic c=3f
XW9 Y GND cparasitic c=3f
XW10 PB GND cparasitic c=5f
XW11 PORN GND cparasitic c=5f
* wire loads of the short internal nets
XCS1 T20 GND cparasitic c=1f
XCS2 T23 GND cparasitic c=1f
XCS3 T34 GND cparasitic c=1f
XCS4 T38 GND cparasitic c=1f
XCS5 S1 GND cparasitic c=1f
XCS6 S2 GND cparasitic c=1f
XCS7 D1 GND cparasitic c=1f
XCS8 D2 GND cparasitic c=1f
XCS9 NX GND cparasitic c=1f
.ends por
