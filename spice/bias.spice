* ----------------------------------------------------------------
* bias.spice  constant-gm current reference with start-up
* ----------------------------------------------------------------
.subckt bias EN IB_EA IB_CMP IB_SAW IB_DT IB_SS VIN GND

* enable inverter
XMI1 ENB EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMI2 ENB EN GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* core pmos mirror
* 2 um long for output resistance
XMP1 PG PG VIN VIN sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMP2 NG PG VIN VIN sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* core nmos, K = 8, weak inversion
* 0.5 uA a branch: I = n*Vt*ln(K)/R
XMN1 NG NG GND GND sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN2 PG NG NS GND sg13_lv_nmos w=16u l=1u ng=8 as=3.4p ad=2.72p ps=23.4u pd=18.72u

* degeneration, 4 x 62 kohm rppd
* R sets 0.5 uA: n*Vt*ln(8) / 0.5 uA
XR1 NS NR1 GND rppd w=0.5u l=119u
XR2 NR1 NR2 GND rppd w=0.5u l=119u
XR3 NR2 NR3 GND rppd w=0.5u l=119u
XR4 NR3 GND GND rppd w=0.5u l=119u

* enable switches
* EN low: PMOS gates to VIN, NMOS gates to GND
XMEP PG EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMEN NG ENB GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up
* weak pull-up: 20-200 nA, loses to the 1 uA sense device
XMS1 SU ENB VIN VIN sg13_lv_pmos w=0.15u l=40u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* sense: 2 x the core current
XMS2 SU NG GND GND sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMS3 SU ENB GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* kick: pulls PG down, lifts NG, until SU falls
XMS4 PG SU NG GND sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* outputs, 1 uA each (2 x the core unit)
XMO1 IB_EA NG GND GND sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMO2 IB_CMP NG GND GND sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMO3 IB_SAW NG GND GND sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMO4 IB_DT NG GND GND sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
XMO5 IB_SS NG GND GND sg13_lv_nmos w=4u l=1u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* wire loads
XCW1 PG GND cparasitic c=10f
XCW2 NG GND cparasitic c=20f
XCW3 NS GND cparasitic c=5f
XCW4 SU GND cparasitic c=2f
XCW5 ENB GND cparasitic c=2f
.ends bias
