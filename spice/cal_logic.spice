* ----------------------------------------------------------------
* cal_logic.spice  cal_ctrl through d_cosim, its bridges and output buffers
* ----------------------------------------------------------------
* Needs a d_cosim model named cal_ctrl_vlog that runs build/cal_ctrl.vvp, the kit's
* sg13g2_stdcell netlist and the parameter vdd; the bench supplies them.
.subckt cal_logic CLK EN PORN LOSS COMP HOLDL CAL T4 T3 T2 T1 T0 SS_GO READY VIN GND
* cal_ctrl runs in Icarus through d_cosim. The bridges carry explicit delays, and every output
* reaches the analog blocks through a kit buffer on VIN, so no ideal edge touches them.
* CLK, EN, PORN and LOSS pass a bridge with one threshold: a band between two thresholds reads as
* unknown, and Icarus counts both 0->x and x->1 as rising clock edges. DECN keeps a band, so
* a slow decision near the threshold does not toggle the bridge at every time step.
Xdec   DECN COMP VIN GND sg13g2_inv_1
Abin   [CLK EN PORN LOSS] [d_clk d_en d_porn d_loss] cal_ctrl_in
Abdec  [DECN] [d_dec] cal_ctrl_dec
Acal   [d_clk d_en d_porn d_loss d_dec]
+      [d_hold d_cal d_preset d_t4 d_t3 d_t2 d_t1 d_t0 d_ssgo d_ready] cal_ctrl_vlog
About  [d_hold d_cal d_t4 d_t3 d_t2 d_t1 d_t0 d_ssgo d_ready]
+      [a_hold a_cal a_t4 a_t3 a_t2 a_t1 a_t0 a_ssgo a_ready] cal_ctrl_out
Xbhold HOLDL a_hold  VIN GND sg13g2_buf_1
Xbcal  CAL   a_cal   VIN GND sg13g2_buf_1
Xbt4   T4    a_t4    VIN GND sg13g2_buf_1
Xbt3   T3    a_t3    VIN GND sg13g2_buf_1
Xbt2   T2    a_t2    VIN GND sg13g2_buf_1
Xbt1   T1    a_t1    VIN GND sg13g2_buf_1
Xbt0   T0    a_t0    VIN GND sg13g2_buf_1
Xbss   SS_GO a_ssgo  VIN GND sg13g2_buf_1
Xbrdy  READY a_ready VIN GND sg13g2_buf_1

.model cal_ctrl_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model cal_ctrl_dec adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=50p fall_delay=50p
.model cal_ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends cal_logic
