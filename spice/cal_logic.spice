* ----------------------------------------------------------------
* cal_logic.spice  cal_ctrl through d_cosim, its bridges and output buffers
* ----------------------------------------------------------------
* Needs a d_cosim model named cal_ctrl_vlog that runs build/cal_ctrl.vvp, the kit's
* sg13g2_stdcell netlist and the parameter vdd; the bench supplies them.
.subckt cal_logic CLK EN PORN LOSS COMP HOLDL CAL T4 T3 T2 T1 T0 SS_GO READY VIN GND
* cal_ctrl runs in Icarus through d_cosim. The bridges carry explicit delays, and every output
* reaches the analog blocks through a kit buffer on VIN, so no ideal edge touches them.
* CLK, EN, PORN and LOSS pass a bridge with one threshold: a band between two thresholds reads as
* unknown, and Icarus counts both 0->x and x->1 as rising clock edges. DECO keeps a band, so
* a slow decision near the threshold does not toggle the bridge at every time step.
Abin   [CLK EN PORN LOSS] [d_clk d_en d_porn d_loss] cal_ctrl_in
Abdec  [DECO] [d_dec] cal_ctrl_dec
Acal   [d_clk d_en d_porn d_loss d_dec]
+      [d_hold d_cal d_preset d_t4 d_t3 d_t2 d_t1 d_t0 d_ssgo d_ready] cal_ctrl_vlog
About  [d_hold d_cal d_preset d_t4 d_t3 d_t2 d_t1 d_t0 d_ssgo d_ready]
+      [a_hold a_cal a_preset a_t4 a_t3 a_t2 a_t1 a_t0 a_ssgo a_ready] cal_ctrl_out
Xbhold HOLDL a_hold  VIN GND sg13g2_buf_1
Xbcal  CAL   a_cal   VIN GND sg13g2_buf_1
Xbpre  PRESET a_preset VIN GND sg13g2_buf_1
Xbt4   T4    a_t4    VIN GND sg13g2_buf_1
Xbt3   T3    a_t3    VIN GND sg13g2_buf_1
Xbt2   T2    a_t2    VIN GND sg13g2_buf_1
Xbt1   T1    a_t1    VIN GND sg13g2_buf_1
Xbt0   T0    a_t0    VIN GND sg13g2_buf_1
Xbss   SS_GO a_ssgo  VIN GND sg13g2_buf_1
Xbrdy  READY a_ready VIN GND sg13g2_buf_1

* Decision chain: three inverters, COMP to DECO inverted, as the logic's dec. One inverter
* left DECN inside the bridge's band after a slow decision, and the logic keeps a bit on an
* unknown dec. Skewed so that they trip near 0.4 V, where the offset is read, and not at the
* kit inverter's 0.54-0.67 V: through the amplifier's finite gain (67 dB) that difference put
* the decision 0.1 mV (0.12 LSB) above the offset read, and kept codes a step high.
* 1 um x 0.5 um against 0.3 um x 1 um: trip 0.34-0.41 V over the corners, 0.376 V at typical,
* gain 23-33 a stage; with COMP at 0.2 V while regulating the first draws under 0.21 uA
XD1N   DECN COMP GND GND sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1P   DECN COMP VIN VIN sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2N   DECP DECN GND GND sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2P   DECP DECN VIN VIN sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD3N   DECO DECP GND GND sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3P   DECO DECP VIN VIN sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* COMP parked at the chain's threshold for the first clock of each bit: tied to DECN, the first
* inverter holds both at its trip point (and the next two near theirs), so each decision starts
* there and not from the rail of the last one. It holds against up to 1.1-7 uA from the
* amplifier (its current at the trip, slow to fast); more comes only from an input far from the
* threshold, which then sets the decision alone.
Xipre  PRESETB PRESET VIN GND sg13g2_inv_1
* 2 um x 0.5 um each: the NMOS under 3.2 kohm at the park level at every corner
XTPN   COMP PRESET  DECN GND sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XTPP   COMP PRESETB DECN VIN sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCW1   PRESET  GND cparasitic c=2f
XCW2   PRESETB GND cparasitic c=2f
XCW3   DECN    GND cparasitic c=2f
XCW4   DECP    GND cparasitic c=2f
XCW5   DECO    GND cparasitic c=2f

.model cal_ctrl_in  adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=50p fall_delay=50p
.model cal_ctrl_dec adc_bridge in_low={0.35*vdd} in_high={0.65*vdd} rise_delay=50p fall_delay=50p
.model cal_ctrl_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.ends cal_logic
