* ----------------------------------------------------------------
* error_amp.spice  two-stage Miller OTA with offset trim
* ----------------------------------------------------------------
.subckt error_amp VREF VFB COMP CAL T4 T3 T2 T1 T0 IB VIN GND

* control inverters
XIC1 CALB CAL VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIC2 CALB CAL GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI41 T4B T4 VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI42 T4B T4 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI31 T3B T3 VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI32 T3B T3 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI21 T2B T2 VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI22 T2B T2 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI11 T1B T1 VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI12 T1B T1 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI01 T0B T0 VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI02 T0B T0 GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bias input and mirrors
* IB diode, 1 uA
XMB1 IB IB VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1 uA into the nmos bias diode
XMB2 NB IB VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB3 NB NB GND GND sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1 uA into the trim unit diode
XMB4 NU IB VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 33 units: about 38 nA a unit, 0.78 mV LSB
XMB5 NU NU GND GND sg13_lv_nmos w=16.5u l=2u ng=33 as=2.89p ad=2.89p ps=28.56u pd=28.56u
* cascode bias, 1 uA: holds the sink at 0.12 V
XMB6 VCN IB VIN VIN sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB7 VCN VCN GND GND sg13_lv_nmos w=0.7u l=5u ng=1 as=0.238p ad=0.238p ps=2.08u pd=2.08u

* input switches
* VFB to the inverting input, open while CAL
XSF1 VFB CALB INN GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSF2 VFB CAL INN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* inverting input to VREF while CAL
XSR1 VREF CAL INN GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSR2 VREF CALB INN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input pair, weak inversion
* 12 um x 1 um: sigma(Vt) near 1.6 mV, small input capacitance
XM1 ND INN TL GND sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XM2 N1 VREF TL GND sg13_lv_nmos w=12u l=1u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
* tail, 8 uA
XMT TL NB GND GND sg13_lv_nmos w=16u l=2u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u

* first-stage loads
* wide: VSG near 0.45 V leaves the pair 0.1 V at slow
XM3 ND ND VIN VIN sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u
XM4 N1 ND VIN VIN sg13_lv_pmos w=12u l=0.5u ng=2 as=4.08p ad=2.04p ps=25.36u pd=12.68u

* trim DAC, binary units steered N1 / ND
* N1 side raises COMP
XD4 D4 NU GND GND sg13_lv_nmos w=8u l=2u ng=16 as=1.53p ad=1.36p ps=15.12u pd=13.44u
XS4P N1 T4 D4 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS4M ND T4B D4 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD3 D3 NU GND GND sg13_lv_nmos w=4u l=2u ng=8 as=0.85p ad=0.68p ps=8.4u pd=6.72u
XS3P N1 T3 D3 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3M ND T3B D3 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD2 D2 NU GND GND sg13_lv_nmos w=2u l=2u ng=4 as=0.51p ad=0.34p ps=5.04u pd=3.36u
XS2P N1 T2 D2 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2M ND T2B D2 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD1 D1 NU GND GND sg13_lv_nmos w=1u l=2u ng=2 as=0.34p ad=0.17p ps=3.36u pd=1.68u
XS1P N1 T1 D1 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS1M ND T1B D1 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XD0 D0 NU GND GND sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS0P N1 T0 D0 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS0M ND T0B D0 GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* fixed unit on ND: trim = (code - 16) LSB
XDF ND NU GND GND sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* half-LSB leg, on N1 only while CAL low
XDH DH NU GND GND sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSHP N1 CALB DH GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSHD VIN CAL DH GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage
* a load at 2.6 x its current: 12 uA, N1 near ND
XM6 COMP N1 VIN VIN sg13_lv_pmos w=20u l=0.5u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
* 12 uA sink, 2 um for gain
XM7 D7 NB GND GND sg13_lv_nmos w=24u l=2u ng=12 as=4.76p ad=4.08p ps=32.76u pd=28.08u
* cascode: the bare 2 um sink leaves 28 dB
XM7C COMP VCN D7 GND sg13_lv_nmos w=24u l=0.5u ng=6 as=5.44p ad=4.08p ps=34.72u pd=26.04u

* Miller capacitor, open while CAL
* 0.42 pF: GBW near 32 MHz
XCC N1 CZ cap_cmim w=16.8u l=16.8u
* 6 kohm with the switch: zero near the second pole
XRZ CZ CS GND rppd w=1u l=20u
XSC CS CALB COMP GND sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* COMP clamp, off while CAL
* divider: 0.435 VIN, 0.5 uA, 1.4 Mohm
XRC1 VIN VCL GND rhigh w=0.5u l=395u
XRC2 VCL GND GND rhigh w=0.5u l=305u
* pair: COMP against VCL
* 2 um x 0.5 um: light load on COMP, keeps PM
XMKX KX COMP KT GND sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMKR VIN VCL KT GND sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1.5 uA tail, 1.5 x NB
XMKT KT NB GND GND sg13_lv_nmos w=3u l=2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* dead zone: 0.5 uA against the pair, KX at VIN below VCL
XMKS KX IB VIN VIN sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mirror of the excess into N1, 20 x: 20 uA turns M6 back
* hv: its 0.65 V threshold keeps the leak off N1
XMKD KX KX VIN VIN sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMKP N1 KX VIN VIN sg13_hv_pmos w=20u l=0.5u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u
* holds KX at VIN while CAL
XMKO KX CALB VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* type-II network COMP to the inverting input
* Rf 430 kohm, Cf 4 pF, Cp 0.1 pF (to be retuned in the loop)
XRF COMP NRF GND rhigh w=0.5u l=158u
XCF NRF NF cap_cmim w=51.6u l=51.6u
XCP COMP NF cap_cmim w=8.2u l=8.2u
* opened while CAL: its current would upset the decision
XSN1 NF CALB INN GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSN2 NF CAL INN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* Cf preset while CAL: NF on VREF and the Rf end on GND, -0.8 V across Cf. A floating NF
* would follow COMP past the rails and leak into INN, and COMP would leave calibration at
* the clamp level; preset, the first cycles after HOLD start near the ramp base.
XSP1 NF CAL VREF GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSP2 NRF CAL GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
XCW1 ND GND cparasitic c=10f
XCW2 N1 GND cparasitic c=10f
XCW3 TL GND cparasitic c=5f
XCW4 INN GND cparasitic c=10f
XCW5 COMP GND cparasitic c=10f
XCW6 NB GND cparasitic c=5f
XCW7 NU GND cparasitic c=10f
XCW8 KX GND cparasitic c=5f
XCW13 KT GND cparasitic c=5f
XCW14 VCL GND cparasitic c=5f
XCW9 CZ GND cparasitic c=5f
XCW10 NF GND cparasitic c=40f
XCW11 D7 GND cparasitic c=5f
XCW12 VCN GND cparasitic c=5f
* wire loads of the short internal nets
* Every net carries some capacitance; a net with none stalls the transient at a fast edge.
XCS1 CALB GND cparasitic c=1f
XCS2 T4B GND cparasitic c=1f
XCS3 T3B GND cparasitic c=1f
XCS4 T2B GND cparasitic c=1f
XCS5 T1B GND cparasitic c=1f
XCS6 T0B GND cparasitic c=1f
XCS7 D4 GND cparasitic c=1f
XCS8 D3 GND cparasitic c=1f
XCS9 D2 GND cparasitic c=1f
XCS10 D1 GND cparasitic c=1f
XCS11 D0 GND cparasitic c=1f
XCS12 DH GND cparasitic c=1f
XCS13 CS GND cparasitic c=1f
XCS14 NRF GND cparasitic c=1f
.ends error_amp
