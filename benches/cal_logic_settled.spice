* ----------------------------------------------------------------
* cal_logic_settled.spice  cal_ctrl's settled outputs from kit tie cells
* ----------------------------------------------------------------
* The view of spice/cal_logic.spice for benches that start past calibration and soft-start
* (line, loadstep): hold 0, cal 0, preset 0, trim 16, ss_go 1, ready 1, through the same kit
* buffers; the decision chain and the preset switch (off) are there, so COMP carries the same
* load.
* No XSPICE device is left in such a deck, so ngspice keeps its analog truncation tolerance
* (with one, it sets trtol to 1). The models here carry no mismatch, so mid-code 16.
.subckt cal_logic CLK EN PORN LOSS COMP HOLDL CAL T4 T3 T2 T1 T0 SS_GO READY VIN GND
XD1N   DECN COMP GND GND sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1P   DECN COMP VIN VIN sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2N   DECP DECN GND GND sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2P   DECP DECN VIN VIN sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD3N   DECO DECP GND GND sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3P   DECO DECP VIN VIN sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xlo    a_lo VIN GND sg13g2_tielo
Xhi    a_hi VIN GND sg13g2_tiehi
Xbhold HOLDL a_lo VIN GND sg13g2_buf_1
Xbcal  CAL   a_lo VIN GND sg13g2_buf_1
Xbt4   T4    a_hi VIN GND sg13g2_buf_1
Xbt3   T3    a_lo VIN GND sg13g2_buf_1
Xbt2   T2    a_lo VIN GND sg13g2_buf_1
Xbt1   T1    a_lo VIN GND sg13g2_buf_1
Xbt0   T0    a_lo VIN GND sg13g2_buf_1
Xbss   SS_GO a_hi VIN GND sg13g2_buf_1
Xbrdy  READY a_hi VIN GND sg13g2_buf_1
Xbpre  PRESET a_lo VIN GND sg13g2_buf_1
Xipre  PRESETB PRESET VIN GND sg13g2_inv_1
XTPN   COMP PRESET  DECN GND sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTPP   COMP PRESETB DECN VIN sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCW1   PRESET  GND cparasitic c=2f
XCW2   PRESETB GND cparasitic c=2f
XCW3   DECN    GND cparasitic c=2f
XCW4   DECP    GND cparasitic c=2f
XCW5   DECO    GND cparasitic c=2f
.ends cal_logic
