* ----------------------------------------------------------------
* pwm_comparator.spice  two-stage comparator into a reset-dominant latch
* ----------------------------------------------------------------
.subckt pwm_comparator RAMP COMP CLK PWM IB VIN GND

* bias mirror
XM1 IB IB VIN VIN sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u          $ 1 uA diode, weak inversion: low Vdsat
XM2 TAIL IB VIN VIN sg13_lv_pmos w=40u l=1u ng=10 as=8.16p ad=6.8p ps=52.08u pd=43.4u      $ 10 uA tail, saturated with 0.55 V inputs at 1.08 V

* first stage, diode loads
XM3 N1 RAMP TAIL VIN sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u  $ weak inversion: low Vsg keeps the tail saturated
XM4 N2 COMP TAIL VIN sg13_lv_pmos w=16u l=0.5u ng=4 as=4.08p ad=2.72p ps=26.04u pd=17.36u
XM5 N1 N1 GND GND sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ 5 uA each side, short: fast low-swing nodes
XM6 N2 N2 GND GND sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage, x4 mirrors into O2
XM7 O2 N1 GND GND sg13_lv_nmos w=2u l=0.25u ng=4 as=0.51p ad=0.34p ps=5.04u pd=3.36u       $ sinks 4x the RAMP-side diode current
XM8 P1 N2 GND GND sg13_lv_nmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM9 P1 P1 VIN VIN sg13_lv_pmos w=1u l=0.25u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ short: P1 sets the crossing speed
XM10 O2 P1 VIN VIN sg13_lv_pmos w=4u l=0.25u ng=4 as=1.02p ad=0.68p ps=8.04u pd=5.36u      $ sources 4x the COMP-side diode current

* RAMP above COMP, active low: trips near Vtn
XM11 RSTB O2 VIN VIN sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM12 RSTB O2 GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ strong NMOS: trips near Vtn

* clock and set pulse at CLK rise
XM13 CLKB CLK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM14 CLKB CLK GND GND sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM15 CK CLKB VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM16 CK CLKB GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM17 C1 CK VIN VIN sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ long L: about 1 ns pulse
XM18 C1 CK GND GND sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM19 C2 C1 VIN VIN sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM20 C2 C1 GND GND sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM21 C3 C2 VIN VIN sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM22 C3 C2 GND GND sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM23 SB CK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ SB = NAND(CK, C3)
XM24 SB C3 VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM25 SB CK SN GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM26 SN C3 GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset-dominant latch: QN = NAND(RSTB, CK, Y), Y = NAND(SB, QN)
XM27 QN RSTB VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM28 QN CK VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM29 QN Y VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM30 QN RSTB Q1 GND sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM31 Q1 CK Q2 GND sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM32 Q2 Y GND GND sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XM33 Y SB VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM34 Y QN VIN VIN sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM35 Y SB Y1 GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM36 Y1 QN GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output driver
XM37 PWM QN VIN VIN sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM38 PWM QN GND GND sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire load
XP1 TAIL GND cparasitic c=5f
XP2 N1 GND cparasitic c=3f
XP3 N2 GND cparasitic c=3f
XP4 P1 GND cparasitic c=3f
XP5 O2 GND cparasitic c=2f
XP6 RSTB GND cparasitic c=2f
XP7 CLKB GND cparasitic c=3f
XP8 CK GND cparasitic c=3f
XP9 SB GND cparasitic c=2f
XP10 QN GND cparasitic c=2f
XP11 Y GND cparasitic c=2f

* wire loads of the short internal nets
* Every net carries some capacitance; a net with none stalls the transient at a fast edge.
XCS1 C1 GND cparasitic c=1f
XCS2 C2 GND cparasitic c=1f
XCS3 C3 GND cparasitic c=1f
XCS4 SN GND cparasitic c=1f
XCS5 Q1 GND cparasitic c=1f
XCS6 Q2 GND cparasitic c=1f
XCS7 Y1 GND cparasitic c=1f
.ends pwm_comparator
