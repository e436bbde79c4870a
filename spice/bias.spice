* ----------------------------------------------------------------
* bias.spice  constant-gm current reference with start-up
* ----------------------------------------------------------------
.subckt bias EN IB_EA IB_CMP IB_SAW IB_DT IB_SS VIN GND

* enable inverter
XMI1 ENB EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2 ENB EN GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* core pmos mirror, self-cascoded
* 4 um bottoms under wide tops: 1:1 whatever the VDS
XMP1B PA1 PG VIN VIN sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP1T PG PG PA1 VIN sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMP2B PA2 PG VIN VIN sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP2T NG PG PA2 VIN sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u

* core nmos, K = 4, self-cascoded, weak inversion
* 2 um bottoms under 0.5 um tops: DIBL cut from 40% to 4%
XMN1B NA1 NG GND GND sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1T NG NG NA1 GND sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMN2B NA2 NG NS GND sg13_lv_nmos w=8u l=2u ng=4 as=2.04p ad=1.36p ps=14.04u pd=9.36u
XMN2T PG NG NA2 GND sg13_lv_nmos w=32u l=0.5u ng=8 as=6.8p ad=5.44p ps=43.4u pd=34.72u

* degeneration, 4 x 26 kohm rppd
* R sets 0.5 uA: n*Vt*ln(4) / 0.5 uA
XR1 NS NR1 GND rppd w=0.5u l=50u
XR2 NR1 NR2 GND rppd w=0.5u l=50u
XR3 NR2 NR3 GND rppd w=0.5u l=50u
XR4 NR3 GND GND rppd w=0.5u l=50u

* enable switches
* EN low: PMOS gates to VIN, NMOS gates to GND
XMEP PG EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN NG ENB GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up
* weak pull-up: 20-200 nA, loses to the sense device
XMS1 SU ENB VIN VIN sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* sense, half a unit: holds the kick until near full current
XMS2 SU NG GND GND sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 SU ENB GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* kick: pulls PG down, lifts NG, until SU falls
XMS4 PG SU NG GND sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outputs, 1 uA each: 2 x the core unit, self-cascoded
XMO1B NO1 NG GND GND sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMO1T IB_EA NG NO1 GND sg13_lv_nmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMO2B NO2 NG GND GND sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMO2T IB_CMP NG NO2 GND sg13_lv_nmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMO3B NO3 NG GND GND sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMO3T IB_SAW NG NO3 GND sg13_lv_nmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMO4B NO4 NG GND GND sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMO4T IB_DT NG NO4 GND sg13_lv_nmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XMO5B NO5 NG GND GND sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMO5T IB_SS NG NO5 GND sg13_lv_nmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u

* wire loads
XCW1 PG GND cparasitic c=10f
XCW2 NG GND cparasitic c=30f
XCW3 NS GND cparasitic c=5f
XCW4 SU GND cparasitic c=2f
XCW5 ENB GND cparasitic c=2f
* wire loads of the short internal nets
* Every net carries some capacitance; a net with none stalls the transient at a fast edge.
XCS1 PA1 GND cparasitic c=1f
XCS2 PA2 GND cparasitic c=1f
XCS3 NA1 GND cparasitic c=1f
XCS4 NA2 GND cparasitic c=1f
XCS5 NR1 GND cparasitic c=1f
XCS6 NR2 GND cparasitic c=1f
XCS7 NR3 GND cparasitic c=1f
XCS8 NO1 GND cparasitic c=1f
XCS9 NO2 GND cparasitic c=1f
XCS10 NO3 GND cparasitic c=1f
XCS11 NO4 GND cparasitic c=1f
XCS12 NO5 GND cparasitic c=1f
.ends bias
