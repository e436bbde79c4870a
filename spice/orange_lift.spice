* ----------------------------------------------------------------
* orange_lift.spice  3x switched-capacitor step-up converter, top
* ----------------------------------------------------------------
* Needs the kit's sg13g2_stdcell netlist, the parameter vdd and a cal_logic subcircuit: the bench
* includes spice/cal_logic.spice (cal_ctrl in Icarus through d_cosim, with a model named
* cal_ctrl_vlog that runs build/cal_ctrl.vvp) or benches/cal_logic_settled.spice.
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
Xsaw   SAW_CLK RAMP IB_SAW VIN GND SEGB VREF sawtooth
* The ramp rests at its base and the comparator's latch in reset while HOLD: a ramp crossing
* COMP would kick the amplifier's output during the calibration decisions, when COMP sits near
* its trip point. HOLD reaches their clock only while CLK is low (HOLDS), so the first cycle
* after HOLD starts at a whole CLK rise: HOLD falls just after a CLK rise, and a latch set on
* that rise, with COMP still at the ramp's base, gave a full 22-24 ns first pulse into the
* empty flying capacitors (S2c's junction up to 0.66 V at fast).
Xholds HOLDS HOLD CLK TIE_HI VIN GND sg13g2_dllrq_1
Xsawck SAW_CLK HOLDS CLK VIN GND sg13g2_nor2b_1
Xcmp   RAMP COMP SAW_CLK PWM IB_CMP VIN GND pwm_comparator
Xdt    PWM HOLD PH1 PH2 IB_DT VIN GND dead_time
Xbias  EN IB_EA IB_CMP IB_SAW IB_DT IB_SS VIN GND bias

* Segment select
* Segment B stays on: the segment select (spice/seg_select.spice) is built as a block, and in the
* top it kept the start-up at slow, 1.32 V, 0.1 mA from settling (doc/failures.md, section 12).
Xsegb  SEGB TIE_HI VIN GND sg13g2_buf_1
Xtie   TIE_HI VIN GND sg13g2_tiehi

* Calibration logic
* cal_ctrl with its bridges and output buffers (spice/cal_logic.spice); benches in which the logic
* only holds its settled outputs include a tie-cell view of the same subcircuit instead.
Xlogic CLK EN PORN LOSS COMP HOLDL CAL T4 T3 T2 T1 T0 SS_GO READY VIN GND cal_logic

* Power-on reset
* The logic stays in reset until VIN is high enough for the error amplifier to decide, so a
* supply that ramps with EN tied to it calibrates at a working supply.
Xpor   VIN VREF GND PORN por


* Clock loss
* A stopped clock would leave HOLD low (the logic stops too) and the output would fall below
* VIN, forward biasing the VOUT wells of S0 and S2c. The monitor forces HOLD instead, so S0
* holds the output near VIN, and resets the logic, so a returning clock reruns the wait,
* calibration and soft-start. CAL forces HOLD too: no state of the logic switches the core
* with its loop open.
Xmon   CLK VIN GND LOSS clock_monitor
Xhold  HOLD HOLDL CAL LOSS VIN GND sg13g2_or3_1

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
XwHS   HOLDS GND cparasitic c=5f
XwSC   SAW_CLK GND cparasitic c=5f

.ends orange_lift
