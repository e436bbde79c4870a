* ----------------------------------------------------------------
* dead_time.spice  non-overlapping phases from PWM, current-starved delays
* ----------------------------------------------------------------
.subckt dead_time PWM HOLD PH1 PH2 IB VIN GND

* bias mirror
XMB IB IB VIN VIN sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ 1 uA diode

* enable: E = PWM and not HOLD (PH1 off while HOLD)
XM1 PWMB PWM VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM2 PWMB PWM GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM3 EP PWMB VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 E HOLD EP VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 E PWMB GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6 E HOLD GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM7 EB E VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM8 EB E GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cross-coupled NOR
XM9 A1P EB VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM10 A1 D2 A1P VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM11 A1 EB GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM12 A1 D2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM13 A2P E VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM14 A2Q D1 A2P VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM14H A2 HOLD A2Q VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ third series device of the NOR
XM15 A2 E GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM16 A2 D1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* HOLD holds PH2 low too: both phases open while HOLD. With PH2 on, C1 and C2 sat in series
* between VIN and VOUT and C1 took -VIN; the first PH1 then pulled C1T to -1.05 V. The core also
* holds C1B and C2B at ground while HOLD, which keeps the reversed charge out altogether.
XM16H A2 HOLD GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output drivers
XM17 B1 A1 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM18 B1 A1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM19 PH1 B1 VIN VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ buffer plus 50 fF in 0.2 ns
XM20 PH1 B1 GND GND sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM21 B2 A2 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM22 B2 A2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM23 PH2 B2 VIN VIN sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XM24 PH2 B2 GND GND sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* PH1 delay: slow only when PH1 falls
XM25 S1P IB VIN VIN sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u   $ 6 uA starved pull-up
XM26 S1 PH1 S1P VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM27 S1 PH1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 19.4 fF: PH2 waits about 3 ns after PH1, as PH1 after PH2. With 13.5 fF (2.2 ns at slow_hot,
* 1.08 V) S1b's turn-off, through S1a's VBOOT shifter and a VIN-domain hv inverter, ended
* 0.15 ns before S2c turned on in each cycle on the drawn core, and 0.18 ns after it in the
* first cycle after HOLD, with VOUT near 1 V.
XC1 S1 GND cap_cmim w=3.6u l=3.6u
XM28 D1 S1 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM29 D1 S1 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PH2 delay
XM30 S2P IB VIN VIN sg13_lv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XM31 S2 PH2 S2P VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM32 S2 PH2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 19.4 fF: PH1 waits about 3 ns after PH2 (2.2 ns with 13.5 fF at slow_hot, 1.08 V). On the drawn
* core S2b's turn-off through its VBOOT shifter lagged S1b's turn-on by 0.21 ns there, each cycle.
XC2 S2 GND cap_cmim w=3.6u l=3.6u
* Start-up: PH1 waits longer after PH2 for the first microsecond or so after HOLD. While VOUT is
* still low (1.0-1.8 V) S2c's VOUT-domain driver turns it off up to 4.2 ns after the PH1 switches
* turn on (slow, 1.08 V). 75 fF on S2 adds about 9 ns; its switch's gate EXT is charged to VIN
* while HOLD and falls with 0.6 us after it, so the extra delay fades out without a step
* (switched off at once, it moved VOUT by 25 mV for 4 us; with 2 us, COMP still drifted
* when the window opened and VOUT sat 70 mV high; both at slow, 1.08 V).
XMH1 HOLDB HOLD VIN VIN sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH2 HOLDB HOLD GND GND sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMEP EXT HOLDB VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ charges EXT while HOLD
XMEN EXR HOLDB GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ no current while HOLD or disabled
XRE EXT EXR GND rhigh w=0.5u l=500u                                                             $ about 1 Mohm
XCE EXT GND cap_cmim w=20u l=20u                                                                $ 0.6 pF: 0.6 us with 1 Mohm
XMRS S2 EXT S2X GND sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2 um: about 2 kohm against 75 fF
XC2X S2X GND cap_cmim w=7u l=7u                                                          $ 73.5 fF
XM33 D2 S2 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM34 D2 S2 GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire load
XP1 E GND cparasitic c=5f
XP2 EB GND cparasitic c=5f
XP3 A1 GND cparasitic c=5f
XP4 A2 GND cparasitic c=5f
XP5 S1 GND cparasitic c=2f
XP6 S2 GND cparasitic c=2f
XP7 D1 GND cparasitic c=5f
XP8 D2 GND cparasitic c=5f
XP9 IB GND cparasitic c=5f

* wire loads of the short internal nets
* Every net carries some capacitance; a net with none stalls the transient at a fast edge. The
* logic nets carry 5 fF, a few tens of um of wire each, as a drawn cell would give them: with
* 1-2 fF the step collapsed at trtol 7 between PH2's fall and PH1's rise (typical, 1.32 V).
XCS1 PWMB GND cparasitic c=5f
XCS2 EP GND cparasitic c=5f
XCS3 A1P GND cparasitic c=5f
XCS4 A2P GND cparasitic c=5f
XCS9 A2Q GND cparasitic c=5f
XCS5 B1 GND cparasitic c=5f
XCS6 B2 GND cparasitic c=5f
XCS7 S1P GND cparasitic c=1f
XCS8 S2P GND cparasitic c=1f
XCS10 HOLDB GND cparasitic c=1f
XCS12 EXR GND cparasitic c=1f
XP10 EXT GND cparasitic c=5f
XCS11 S2X GND cparasitic c=1f
.ends dead_time
