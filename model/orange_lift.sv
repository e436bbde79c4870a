// ------------------------------------------------------------------------------------------
// orange_lift.sv  real-number model of the converter
// ------------------------------------------------------------------------------------------
// Fixed 100 ps time step. The charge transfer through each switch pair uses the exact RC
// exponential over the time a phase conducts within the step, and the PWM reset time is
// interpolated inside its step, so the step sets neither the stage's accuracy nor the duty's
// resolution; it only has to be short against the OTA's 5 ns unity-gain time constant.
`timescale 1ns / 1ps

module orange_lift_model #(
    // power stage, from power_core and the capacitor benches
    parameter real R_PH1     = 100.0,     // S1a + S1b (and S1c + S1d), both segments, ohm
    parameter real R_PH2     = 150.0,     // S2a + S2b + S2c, both segments, ohm
    parameter real R_PH1_PER_V = 0.0,     // change of R_PH1 per volt of VIN from VDD_BENCH
    parameter real R_PH2_PER_V = 0.0,
    parameter real R_S0      = 100.0,     // S0 while HOLD, ohm
    parameter real C1        = 200.0e-12,
    parameter real C2        = 200.0e-12,
    parameter real C1_PLATE  = 1.8e-12,   // bottom plate, on C1B
    parameter real C2_PLATE  = 1.8e-12,   // bottom plate, on C2B
    parameter real COUT      = 500.5e-12, // with its top plate and the divider's wiring
    parameter real SEG_A_PH1 = 0.35,      // segment A's share of PH1's conductance, core bench
    parameter real SEG_A_PH2 = 0.35,      // and of PH2's
    // sawtooth, from its bench
    parameter real RAMP_BASE_V     = 0.1,
    parameter real RAMP_SLOPE_PER_V = 16.7e6, // V/s per volt of VIN at VDD_BENCH, both segments
    parameter real RAMP_GAIN_PER_V  = 16.7e6, // its change, V/s, per volt of VIN
    parameter real VDD_BENCH       = 1.2,
    parameter real RAMP_A_SHARE    = 1.0 / 3.0, // slope with segment A alone, relative
    parameter real RAMP_TAU_S      = 0.0,   // the slope follows VIN with this lag
    // The base follows the bias's current: RAMP_BASE_V + RAMP_BASE_PER_V (VIN - VDD_BENCH)
    // + RAMP_BASE_DYN_PER_V (VIN - VIN lagged by BIAS_TAU_S), the last while the bias's PMOS
    // gate trails a VIN step
    parameter real RAMP_BASE_PER_V     = 0.0,
    parameter real RAMP_BASE_DYN_PER_V = 0.0,
    parameter real BIAS_TAU_S          = 100.0e-9,
    // PWM comparator and latch, dead time, drivers
    parameter real T_CMP_S   = 1.5e-9,    // comparator and latch, from its bench
    parameter real T_DRIVE_S = 3.0e-9,    // dead-time gates, shifters, drivers to the switches
    parameter real T_GAP_S   = 2.0e-9,    // non-overlap
    parameter real T_PH1_EXTRA_S = 0.0,   // PH1 switches conduct this much past their phase
    parameter real T_PH1_EXTRA_PER_V = 0.0, // and this much longer per volt of VIN above VDD_BENCH
    parameter real T_CLK_S   = 50.0e-9,
    // error amplifier, from its AC bench
    parameter real A0_DB     = 70.0,
    parameter real GBW_HZ    = 30.0e6,
    parameter real P2_HZ     = 67.0e6,
    parameter real LSB_V     = 0.78e-3,
    // divider and type-II network, from the passives bench
    parameter real R_TOP     = 680.0e3,
    parameter real R_BOTTOM  = 320.0e3,
    parameter real C_FF      = 0.315e-12,
    parameter real R_F       = 510.0e3,
    parameter real C_F       = 1.0e-12,
    parameter real PRESET_FRAC = 0.171,   // NRF's preset while CAL, of VIN (the clamp divider's tap)
    parameter real C_P       = 0.3e-12,
    parameter real C_FB      = 55.0e-15,  // VFB, INN and NF wiring
    // soft-start
    parameter real I_SS_A    = 2.0e-6,
    parameter real T_SS_S    = 2.5e-6,
    // segment select: modelled, off. The top ties SEGB high (both segments on); the select
    // (spice/seg_select.spice) is built as a block but not in the top. With SEG_SELECT = 1, B is
    // off while the filtered VIN lies above SEG_VIN_OFF, back on below SEG_VIN_ON, once READY
    // (64 clocks after SS_GO), with segment A's conductance shares SEG_A_PH1 and SEG_A_PH2.
    parameter bit  SEG_SELECT  = 1'b0,
    parameter real SEG_VIN_OFF = 1.26,
    parameter real SEG_VIN_ON  = 1.23,
    parameter real SEG_TAU_S   = 9.8e-6,  // the select's input filter (4.9 Mohm x 2 pF)
    parameter real STEP_S    = 100.0e-12
) (
    input  real        vin,
    input  real        vref,
    input  real        rload,     // ohm; 0 leaves the output open
    input  real        vinj,      // series source between VOUT and the divider's top
    input  real        vos,
    input  logic       hold,
    input  logic       cal,
    input  logic       ss_go,
    input  logic [4:0] trim,
    output real        vout,
    output real        vfb,
    output real        comp,
    output real        vout_divider, // VOUT as the divider sees it
    output real        ramp,
    output real        q_in,      // charge drawn from VIN by the stage, C
    output real        vc1,
    output real        vc2,
    output logic       clk,
    output logic       ph1,
    output logic       ph2,
    output logic       segb,
    output logic       dec
);
  localparam real STEP_NS = STEP_S * 1.0e9;
  localparam int READY_CLOCKS = 64;  // cal_ctrl raises READY this many clocks after SS_GO

  // ---- error amplifier: steps at whole multiples, this block half a step later ---------------
  // The logic bench calibrates; the converter's runs start from a trimmed offset, so COMP is
  // never preset here.
  error_amp_model #(
      .A0_DB(A0_DB), .GBW_HZ(GBW_HZ), .P2_HZ(P2_HZ), .LSB_V(LSB_V), .STEP_S(STEP_S)
  ) amp (
      .vref(vref), .vfb(vfb), .vin(vin), .vos(vos), .cal(cal), .preset(1'b0), .hold(hold),
      .trim(trim), .comp(comp), .dec(dec));

  real t_rise;                 // last CLK rise
  real ph1_on, ph1_off, ph2_on, ph2_off;
  real x_prev;                 // RAMP - COMP at the step before
  logic latch;
  real v_nrf;
  real i_ss;
  real t_ss_go;               // SS_GO's rise
  real vin_seg;                // VIN through the segment select's filter
  logic vin_high;              // the select's state
  real conduct1, conduct2;
  real slope;
  real vin_ramp;               // VIN as the sawtooth's current follows it
  real vin_bias;               // VIN as the bias's PMOS gate follows it
  real base;                   // the ramp's base, set while CLK is low
  real comp_old;               // COMP at the step before, for Cp
  real vout_divider_old;       // the divider's top at the step before, for Cff

  // x one step further along a first-order lag toward target, time constant tau (x < 0 is not
  // yet set, and tau <= 0 is no lag: the target itself)
  function automatic real follow(input real x, input real target, input real tau);
    return (x < 0.0 || tau <= 0.0) ? target : x + (target - x) * (1.0 - $exp(-STEP_S / tau));
  endfunction

  // time a phase conducts in [t0, t1]: on from t_on, off from t_off, each maybe inside
  function automatic real overlap(input real t0, input real t1, input real t_on, input real t_off);
    real a, b;
    a = (t_on > t0) ? t_on : t0;
    b = (t_off < t1) ? t_off : t1;
    return (b > a) ? b - a : 0.0;
  endfunction

  initial begin
    vout = 0.0; vfb = 0.0; comp_old = 0.0; vout_divider_old = 0.0; ramp = RAMP_BASE_V; q_in = 0.0;
    vc1 = 0.0; vc2 = 0.0; v_nrf = 0.0;
    clk = 1'b0; ph1 = 1'b0; ph2 = 1'b0; segb = 1'b1; latch = 1'b0;
    t_rise = -1.0; x_prev = -1.0; t_ss_go = -1.0; vin_ramp = -1.0; vin_seg = -1.0;
    vin_bias = -1.0; base = RAMP_BASE_V;
    vin_high = 1'b0;
    ph1_on = 1.0; ph1_off = 0.0; ph2_on = 1.0; ph2_off = 0.0;
    #(0.5 * STEP_NS);
    forever begin
      step();
      #(STEP_NS);
    end
  end

  // ---- settled start: the states a run at the given point would reach ----------------------
  task automatic preset(input real vout_v, input real comp_v);
    vout  = vout_v;
    vout_divider_old = vout_v;
    comp_old = comp_v;
    vc1   = 0.5 * (vout_v - vin) + 0.02;
    vc2   = vc1;
    vfb   = vout_v * R_BOTTOM / (R_TOP + R_BOTTOM);
    v_nrf = comp_v;
    amp.comp = comp_v;
    amp.first = comp_v;
    t_ss_go = -2.0 * T_SS_S;
  endtask

  task automatic step();
    real t0, t1, dq, v_loop, c_series, dv, i_top, i_fb, d_comp, d_vout, d_vfb;
    real phase, x, t_cross, tau, t_extra;
    t0 = $realtime * 1.0e-9 - 0.5 * STEP_S;
    t1 = t0 + STEP_S;

    // ---- clock, sawtooth --------------------------------------------------------------------
    t_extra = T_PH1_EXTRA_S + T_PH1_EXTRA_PER_V * (vin - VDD_BENCH);
    phase = t1 - T_CLK_S * $floor(t1 / T_CLK_S + 1.0e-9);
    if (!clk && phase < 0.5 * T_CLK_S) begin
      clk    = 1'b1;
      t_rise = t1 - phase;
      // set at CLK rise unless RAMP already lies above COMP (reset-dominant: a skipped pulse)
      if (!hold && comp > base) begin
        latch   = 1'b1;
        ph2_off = t_rise + T_CMP_S + T_DRIVE_S;
        ph1_on  = ph2_off + T_GAP_S;
        ph1_off = 1.0;             // until the reset
      end
      x_prev = base - comp;
    end else if (clk && phase >= 0.5 * T_CLK_S) begin
      clk = 1'b0;
      if (latch) begin
        latch   = 1'b0;
        ph1_off = t1 - phase + 0.5 * T_CLK_S + T_CMP_S + T_DRIVE_S + t_extra;
        ph2_on  = ph1_off + T_GAP_S;
        ph2_off = 1.0;
      end
    end
    vin_ramp = follow(vin_ramp, vin, RAMP_TAU_S);
    slope = (RAMP_SLOPE_PER_V * VDD_BENCH + RAMP_GAIN_PER_V * (vin_ramp - VDD_BENCH))
            * (segb ? 1.0 : RAMP_A_SHARE);
    vin_bias = follow(vin_bias, vin, BIAS_TAU_S);
    if (!clk) base = RAMP_BASE_V + RAMP_BASE_PER_V * (vin - VDD_BENCH)
                     + RAMP_BASE_DYN_PER_V * (vin - vin_bias);
    ramp  = clk ? base + slope * (t1 - t_rise) : base;

    // ---- PWM reset: RAMP crosses COMP, time interpolated inside the step ----------------------
    x = ramp - comp;
    if (latch && clk && x >= 0.0) begin
      t_cross = (x_prev < 0.0) ? t1 - STEP_S * x / (x - x_prev) : t0;
      latch   = 1'b0;
      ph1_off = t_cross + T_CMP_S + T_DRIVE_S + t_extra;
      ph2_on  = ph1_off + T_GAP_S;
      ph2_off = 1.0;
    end
    x_prev = x;
    if (hold) begin
      latch = 1'b0; ph1_off = t0; ph2_off = t0;
    end

    // ---- power stage: charge through the switch resistances -----------------------------------
    conduct1 = overlap(t0, t1, ph1_on, ph1_off);
    conduct2 = overlap(t0, t1, ph2_on, ph2_off);
    ph1 = conduct1 > 0.0;
    if (!ph2 && conduct2 > 0.0) begin
      // C1B rises 0 -> VIN from VIN; C2B rises 0 -> VIN + Vc1 from C1T, through C1
      q_in = q_in + C1_PLATE * vin + C2_PLATE * (vin + vc1);
      vc1  = vc1 - C2_PLATE * (vin + vc1) / C1;
    end
    ph2 = conduct2 > 0.0;
    if (conduct1 > 0.0) begin
      // PH1: C1 and C2 each from VIN through two switches
      tau = (R_PH1 + R_PH1_PER_V * (vin - VDD_BENCH)) / (segb ? 1.0 : SEG_A_PH1);
      dv  = (vin - vc1) * (1.0 - $exp(-conduct1 / (tau * C1)));
      vc1 = vc1 + dv;
      q_in = q_in + C1 * dv;
      dv  = (vin - vc2) * (1.0 - $exp(-conduct1 / (tau * C2)));
      vc2 = vc2 + dv;
      q_in = q_in + C2 * dv;
    end
    if (conduct2 > 0.0) begin
      // PH2: VIN, C1, C2 in series into VOUT through three switches
      tau      = (R_PH2 + R_PH2_PER_V * (vin - VDD_BENCH)) / (segb ? 1.0 : SEG_A_PH2);
      c_series = 1.0 / (1.0 / C1 + 1.0 / C2 + 1.0 / COUT);
      v_loop   = vin + vc1 + vc2 - vout;
      dq       = c_series * v_loop * (1.0 - $exp(-conduct2 / (tau * c_series)));
      vc1  = vc1 - dq / C1;
      vc2  = vc2 - dq / C2;
      vout = vout + dq / COUT;
      q_in = q_in + dq;
    end
    if (hold) begin
      // S0 holds the output near VIN
      dq   = (vin - vout) * COUT * (1.0 - $exp(-STEP_S / (R_S0 * COUT)));
      vout = vout + dq / COUT;
    end

    // ---- soft-start current into VFB, ramped to zero after SS_GO -------------------------------
    if (!ss_go) t_ss_go = t1;
    i_ss = I_SS_A * ((t1 - t_ss_go < T_SS_S) ? 1.0 - (t1 - t_ss_go) / T_SS_S : 0.0);

    // ---- output node: load and divider ---------------------------------------------------------
    d_comp   = comp - comp_old;
    comp_old = comp;
    i_top    = (vout + vinj - vfb) / R_TOP;
    vout     = vout - STEP_S * (i_top + ((rload > 0.0) ? vout / rload : 0.0)) / (COUT + C_FF);
    d_vout   = vout + vinj - vout_divider_old;
    vout_divider_old = vout + vinj;
    vout_divider = vout + vinj;

    // ---- VFB: divider, Cff, and the type-II network to COMP -------------------------------------
    // (Cff + Cp + Cfb) dVfb = Cff dVout + Cp dComp + (divider, soft-start and Rf currents) dt,
    // and Cf (dVnrf - dVfb) = (COMP - Vnrf) / Rf dt. While CAL, NF sits on VREF and NRF on
    // PRESET_FRAC VIN.
    if (cal) begin
      i_fb  = i_top - vfb / R_BOTTOM + i_ss;
      d_vfb = (C_FF * d_vout + STEP_S * i_fb) / (C_FF + C_FB);
      vfb   = vfb + d_vfb;
      v_nrf = vfb - vref + PRESET_FRAC * vin;
    end else begin
      i_fb  = i_top - vfb / R_BOTTOM + i_ss + (comp - v_nrf) / R_F;
      d_vfb = (C_FF * d_vout + C_P * d_comp + STEP_S * i_fb) / (C_FF + C_P + C_FB);
      v_nrf = v_nrf + d_vfb + STEP_S * (comp - v_nrf) / (R_F * C_F);
      vfb   = vfb + d_vfb;
    end

    // ---- segment select --------------------------------------------------------------------------
    vin_seg = follow(vin_seg, vin, SEG_TAU_S);
    if (!vin_high && vin_seg > SEG_VIN_OFF) vin_high = 1'b1;
    else if (vin_high && vin_seg < SEG_VIN_ON) vin_high = 1'b0;
    segb = !(SEG_SELECT && vin_high && t1 - t_ss_go >= READY_CLOCKS * T_CLK_S);
  endtask

endmodule
