* ----------------------------------------------------------------
* orange_lift.spice  3x switched-capacitor step-up converter, top
* ----------------------------------------------------------------
* Needs the kit's sg13g2_stdcell netlist and a d_cosim model named cal_ctrl_vlog that runs
* build/cal_ctrl.vvp; the bench supplies both, and the parameter vdd.
.subckt orange_lift VIN VOUT GND CLK EN VREF READY

* Power path
Xcin   VIN GND cin
Xcore  VIN VOUT GND PH1 PH2 HOLD VBOOT SEGB power_core
Xboot  VIN GND CLK EN VBOOT boot
Xcout  VOUT GND cout
Xdiv   VOUT VFB GND divider

* Control loop
Xamp   VREF VFB COMP CAL HOLD T4 T3 T2 T1 T0 IB_EA VIN GND error_amp
Xss    VFB SS_GO IB_SS VIN GND soft_start
Xsaw   SAW_CLK RAMP IB_SAW VIN GND SEGB sawtooth
* The ramp rests at its base while HOLD: its crossing of COMP would kick the amplifier's
* output during the calibration decisions, when COMP sits near its trip point.
Xsawck SAW_CLK HOLD CLK VIN GND sg13g2_nor2b_1
Xcmp   RAMP COMP CLK PWM IB_CMP VIN GND pwm_comparator
Xdt    PWM HOLD PH1 PH2 IB_DT VIN GND dead_time
Xbias  EN IB_EA IB_CMP IB_SAW IB_DT IB_SS VIN GND bias

* Segment select
* Segment B stays on until the hysteretic seg_select comparator is built.
Xsegb  SEGB TIE_HI VIN GND sg13g2_buf_1
Xtie   TIE_HI VIN GND sg13g2_tiehi

* Calibration logic
* cal_ctrl runs in Icarus through d_cosim. The bridges carry explicit delays, and every output
* reaches the analog blocks through a kit buffer on VIN, so no ideal edge touches them.
* CLK and EN pass a bridge with one threshold: a band between two thresholds reads as
* unknown, and Icarus counts both 0->x and x->1 as rising clock edges. DECN keeps a band, so
* a slow decision near the threshold does not toggle the bridge at every time step.
Xdec   DECN COMP VIN GND sg13g2_inv_1
Abin   [CLK EN] [d_clk d_en] cal_ctrl_in
Abdec  [DECN] [d_dec] cal_ctrl_dec
Acal   [d_clk d_en d_dec] [d_hold d_cal d_t4 d_t3 d_t2 d_t1 d_t0 d_ssgo d_ready] cal_ctrl_vlog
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

* Clock loss
* A stopped clock would leave HOLD low (the logic stops too) and the output would fall below
* VIN, forward biasing the VOUT wells of S0 and S2c. The monitor forces HOLD instead, so S0
* holds the output near VIN.
Xmon   CLK VIN GND LOSS clock_monitor
Xhold  HOLD HOLDL LOSS VIN GND sg13g2_or2_1

* Wire loads of the control nets
XwCOMP COMP  GND cparasitic c=20f
XwRAMP RAMP  GND cparasitic c=10f
XwPWM  PWM   GND cparasitic c=10f
XwPH1  PH1   GND cparasitic c=30f
XwPH2  PH2   GND cparasitic c=30f
XwHOLD HOLD  GND cparasitic c=30f
XwCAL  CAL   GND cparasitic c=20f
XwVB   VBOOT GND cparasitic c=20f
XwHL   HOLDL GND cparasitic c=5f

.ends orange_lift
