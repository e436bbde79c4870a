* ----------------------------------------------------------------
* cal_logic_settled.spice  cal_ctrl's settled outputs from kit tie cells
* ----------------------------------------------------------------
* The view of spice/cal_logic.spice for benches that start past calibration and soft-start
* (line, loadstep): hold 0, cal 0, trim 16, ss_go 1, ready 1, through the same kit buffers.
* No XSPICE device is left in such a deck, so ngspice keeps its analog truncation tolerance
* (with one, it sets trtol to 1). The models here carry no mismatch, so mid-code 16.
.subckt cal_logic CLK EN PORN LOSS COMP HOLDL CAL T4 T3 T2 T1 T0 SS_GO READY VIN GND
Xdec   DECN COMP VIN GND sg13g2_inv_1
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
.ends cal_logic
