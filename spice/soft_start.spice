* ----------------------------------------------------------------
* soft_start.spice  2 uA into VFB, ramped to zero
* ----------------------------------------------------------------
.subckt soft_start VFB SS_GO IB VIN GND

* SS_GO inverter
XI1 SSB SS_GO VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2 SSB SS_GO GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* IB diode, degenerated
* 100 kohm: 0.1 V at 1 uA, linearises the ramp
XRD VIN SD GND rppd w=0.5u l=192u
XMD IB IB SD VIN sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output mirror, 2 x, degenerated
* 2 uA into the divider's 218 kohm aims the loop near 1.0-1.15 V at the start, so the output
* does not sag far below VIN after S0 opens; 50 kohm keeps 2:1 with the diode
XRO VIN SO GND rppd w=0.5u l=96u
XMO VFB VC SO VIN sg13_lv_pmos w=2u l=2u ng=2 as=0.51p ad=0.34p ps=4.7u pd=2.68u

* hold: VC on the diode while SS_GO low
XSH1 IB SSB VC GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSH2 IB SS_GO VC VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ramp: 1/4 of IB charges CSS toward VIN
* about 250 nA: the output's subthreshold tail ends 2 us after SS_GO, not 4 us
XMK DK IB SD VIN sg13_lv_pmos w=1u l=8u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSK VC SSB DK VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 1 pF: VC moves 0.3 V in 1.2 us
XCSS VIN VC cap_cmim w=26u l=26u

* wire loads
XCW1 VC GND cparasitic c=10f
XCW2 SD GND cparasitic c=5f
XCW3 SO GND cparasitic c=5f
XCW4 DK GND cparasitic c=2f
* wire loads of the short internal nets
* Every net carries some capacitance; a net with none stalls the transient at a fast edge.
XCS1 SSB GND cparasitic c=1f
.ends soft_start
