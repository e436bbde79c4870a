* ----------------------------------------------------------------
* boot.spice  VBOOT charge-pump doubler with reservoir
* ----------------------------------------------------------------
.subckt boot VIN GND CLK EN VBOOT

* pump clocks, off while EN low
XK0N clkb CLK GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK0P clkb CLK VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKNANA kna CLK kna_x GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKNANB kna_x EN GND GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKNAPA kna CLK VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKNAPB kna EN VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKNBNA knb clkb knb_x GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKNBNB knb_x EN GND GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKNBPA knb clkb VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKNBPB knb EN VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKAN cka kna GND GND sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u     $ 30 pF in ~4 ns tau at ss
XKAP cka kna VIN VIN sg13_lv_pmos w=15u l=0.13u ng=3 as=3.4p ad=3.4p ps=21.36u pd=21.36u
XKBN ckb knb GND GND sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XKBP ckb knb VIN VIN sg13_lv_pmos w=15u l=0.13u ng=3 as=3.4p ad=3.4p ps=21.36u pd=21.36u

* cross-coupled doubler
XCPA PA cka cap_cmim w=141u l=141u                                                           $ 30 pF pump, bottom plate driven
XCPB PB ckb cap_cmim w=141u l=141u
XCPAP cka GND cparasitic c=0.27p                                                             $ bottom plate 0.9%
XCPBP ckb GND cparasitic c=0.27p
XMNA PA PB VIN GND sg13_hv_nmos w=160u l=0.45u ng=16 as=30.6p ad=27.2p ps=186.12u pd=165.44u  $ 160 um: Vgs only ~VIN, body at GND
XMNB PB PA VIN GND sg13_hv_nmos w=160u l=0.45u ng=16 as=30.6p ad=27.2p ps=186.12u pd=165.44u
XMPA VBOOT PB PA VBOOT sg13_hv_pmos w=80u l=0.4u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u    $ 80 um: pump top to VBOOT
XMPB VBOOT PA PB VBOOT sg13_hv_pmos w=80u l=0.4u ng=8 as=17p ad=13.6p ps=103.4u pd=82.72u

* reservoir
XCR VBOOT GND cap_cmim w=200u l=200u                                                         $ 60 pF, bottom plate on GND

* wire load
XW_PA PA GND cparasitic c=20f
XW_PB PB GND cparasitic c=20f
XW_VB VBOOT GND cparasitic c=50f
XW_kna kna GND cparasitic c=5f
XW_knb knb GND cparasitic c=5f
XCS1 clkb GND cparasitic c=5f          $ input inverter to two NAND gates; with 1 fF its edge at fast lasted
*                                        picoseconds and stopped runs at trtol 7 (doc/failures.md, section 9)
XCS2 kna_x GND cparasitic c=5f
XCS3 knb_x GND cparasitic c=5f
.ends boot
