// ------------------------------------------------------------------------------------------
// error_amp.sv  real-number model of the error amplifier
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

package error_amp_pkg;

  // Trim DAC, input-referred: 2^k units steered to N1 (raises COMP) for each set bit, the rest
  // and one fixed unit on ND, so the step is (code - 16) LSB; the half-LSB leg on N1 while CAL
  // is low makes it (code - 15.5) LSB for the loop. A positive offset raises COMP.
  function automatic real trim_offset_v(input logic [4:0] code, input real lsb_v);
    return (real'(code) - 15.5) * lsb_v;
  endfunction

  // the same while CAL: the half-LSB leg is parked on VIN
  function automatic real trim_offset_cal_v(input logic [4:0] code, input real lsb_v);
    return (real'(code) - 16.0) * lsb_v;
  endfunction

endpackage

module error_amp_model #(
    parameter real A0_DB        = 70.0,     // open-loop DC gain
    parameter real GBW_HZ       = 30.0e6,   // unity-gain bandwidth with Cc
    parameter real LSB_V        = 0.78e-3,  // trim step, input-referred
    parameter real P2_HZ        = 67.0e6,   // second pole, 66 deg in unity gain at 30 MHz
    parameter real SLEW_V_S     = 19.0e6,   // tail 8 uA into Cc 0.42 pF
    parameter real CLAMP_FRAC   = 0.435,    // COMP clamp, VCL = 0.435 VIN, off while CAL
    parameter real DECIDE_S     = 300.0e-9, // CAL: a half-LSB input moves COMP by DECIDE_SWING_V
    parameter real DECIDE_SWING_V = 0.6,
    parameter real CAL_SLEW_V_S = 50.0e6,   // CAL: output stage alone, Cc open
    parameter real HOLD_TAU_S   = 1.0e-9,   // two 1 kohm pull-downs on COMP
    parameter real PRESET_TAU_S = 2.0e-9,   // COMP on the decision chain's first inverter
    parameter real DECIDE_FRAC  = 0.31,     // the chain's trip, 0.376 V of 1.2 V at typical
    parameter real STEP_S       = 50.0e-12, // fixed time step
    parameter real PHASE_S      = 0.0       // first step time
) (
    input  real        vref,
    input  real        vfb,
    input  real        vin,    // supply; COMP stays inside 0..vin
    input  real        vos,    // drawn input-referred offset, V
    input  logic       cal,    // 1: inputs tied to VREF, Cc open: a comparator
    input  logic       preset, // with cal: COMP tied to the decision inverter, at its threshold
    input  logic       hold,   // 1 with cal 0: COMP pulled to ground
    input  logic [4:0] trim,
    output real        comp,   // V
    output logic       dec     // COMP through the decision chain (spice/cal_logic.spice), as cal_ctrl's dec
);
  import error_amp_pkg::*;

  localparam real PI     = 3.14159265358979;
  localparam real A0     = 10.0 ** (A0_DB / 20.0);
  localparam real WU     = 2.0 * PI * GBW_HZ;
  localparam real K_CAL  = DECIDE_SWING_V / (DECIDE_S * 0.5 * LSB_V);
  localparam real STEP_NS  = STEP_S * 1.0e9;
  localparam real PHASE_NS = PHASE_S * 1.0e9;

  real vd;
  real rate;
  real top;
  real first;                  // the output before the second pole

  function automatic real limit(input real x, input real lo, input real hi);
    return (x < lo) ? lo : ((x > hi) ? hi : x);
  endfunction

  initial begin
    comp  = 0.0;
    first = 0.0;
    dec   = 1'b1;
    #(PHASE_NS);
    forever begin
      step();
      #(STEP_NS);
    end
  end

  // ---- one time step ------------------------------------------------------------------
  task automatic step();
    if (cal && preset) begin
      // COMP parked at the decision chain's threshold
      comp  = DECIDE_FRAC * vin + (comp - DECIDE_FRAC * vin) * $exp(-STEP_S / PRESET_TAU_S);
      first = comp;
    end else if (cal) begin
      // comparator: both inputs on VREF, Cc and the clamp open
      vd   = vos + trim_offset_cal_v(trim, LSB_V);
      rate = limit(K_CAL * (vd - (comp - DECIDE_FRAC * vin) / A0), -CAL_SLEW_V_S, CAL_SLEW_V_S);
      top  = vin;
      comp  = limit(comp + rate * STEP_S, 0.0, top);
      first = comp;
    end else if (hold) begin
      comp  = comp * $exp(-STEP_S / HOLD_TAU_S);
      first = comp;
    end else begin
      // Miller OTA: one pole at GBW / A0, slew on Cc, then the second pole
      vd    = vref - vfb + vos + trim_offset_v(trim, LSB_V);
      rate  = limit(WU * (vd - (first - 0.5 * vin) / A0), -SLEW_V_S, SLEW_V_S);
      top   = (CLAMP_FRAC * vin < vin) ? CLAMP_FRAC * vin : vin;
      first = limit(first + rate * STEP_S, 0.0, top);
      comp  = comp + (first - comp) * (1.0 - $exp(-2.0 * PI * P2_HZ * STEP_S));
    end
    dec = (comp < DECIDE_FRAC * vin);
  endtask

endmodule
