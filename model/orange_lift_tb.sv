// ------------------------------------------------------------------------------------------
// orange_lift_tb.sv  sources, load and records around the model
// ------------------------------------------------------------------------------------------
// The runner (orange_lift/model.py) sets the block parameters with -P at compile time and the
// run with plusargs: +vdd +iload +stop_us +save_us +every_ns +out, and optionally a VIN tone
// (+tone_hz +tone_v), a line step (+step_v +step_us +back_us +edge_ns), up to six tones
// injected between VOUT and the divider (+inj_v +inj1_hz .. +inj6_hz), or a start from HOLD
// (+start_us).
`timescale 1ns / 1ps

module orange_lift_tb;
  parameter real R_PH1 = 100.0, R_PH2 = 150.0, R_PH1_PER_V = 0.0, R_PH2_PER_V = 0.0;
  parameter real C1 = 200.0e-12, C2 = 200.0e-12, COUT = 500.5e-12;
  parameter real C1_PLATE = 1.8e-12, C2_PLATE = 1.8e-12;
  parameter real RAMP_BASE_V = 0.1, RAMP_SLOPE_PER_V = 16.7e6, RAMP_A_SHARE = 1.0 / 3.0;
  parameter real RAMP_TAU_S = 0.0, RAMP_GAIN_PER_V = 16.7e6, VDD_BENCH = 1.2;
  parameter real RAMP_BASE_PER_V = 0.0, RAMP_BASE_DYN_PER_V = 0.0, BIAS_TAU_S = 100.0e-9;
  parameter real T_CMP_S = 1.5e-9, T_PH1_EXTRA_S = 0.0, T_PH1_EXTRA_PER_V = 0.0, T_DRIVE_S = 3.0e-9;
  parameter real A0_DB = 70.0, GBW_HZ = 30.0e6, P2_HZ = 67.0e6;
  parameter real R_TOP = 680.0e3, R_BOTTOM = 320.0e3, C_FF = 0.315e-12;
  parameter real R_F = 510.0e3, C_F = 1.0e-12, C_P = 0.3e-12;
  parameter real SEG_A_PH1 = 0.35, SEG_A_PH2 = 0.35, SEG_VIN_OFF = 1.26, SEG_VIN_ON = 1.23;
  parameter real STEP_S = 100.0e-12;

  localparam real PI = 3.14159265358979;

  real vin, vref, rload, vinj, vos;
  logic hold, cal, ss_go;
  logic [4:0] trim;
  real vout, vfb, comp, vout_divider, ramp, q_in, vc1, vc2;
  logic clk, ph1, ph2, segb, dec;

  orange_lift_model #(
      .R_PH1(R_PH1), .R_PH2(R_PH2), .R_PH1_PER_V(R_PH1_PER_V), .R_PH2_PER_V(R_PH2_PER_V),
      .C1(C1), .C2(C2), .C1_PLATE(C1_PLATE), .C2_PLATE(C2_PLATE), .COUT(COUT),
      .RAMP_BASE_V(RAMP_BASE_V), .RAMP_SLOPE_PER_V(RAMP_SLOPE_PER_V),
      .RAMP_A_SHARE(RAMP_A_SHARE), .RAMP_TAU_S(RAMP_TAU_S), .RAMP_GAIN_PER_V(RAMP_GAIN_PER_V),
      .RAMP_BASE_PER_V(RAMP_BASE_PER_V), .RAMP_BASE_DYN_PER_V(RAMP_BASE_DYN_PER_V),
      .BIAS_TAU_S(BIAS_TAU_S),
      .VDD_BENCH(VDD_BENCH), .T_CMP_S(T_CMP_S), .T_PH1_EXTRA_S(T_PH1_EXTRA_S),
      .T_PH1_EXTRA_PER_V(T_PH1_EXTRA_PER_V),
      .T_DRIVE_S(T_DRIVE_S), .A0_DB(A0_DB), .GBW_HZ(GBW_HZ), .P2_HZ(P2_HZ),
      .R_TOP(R_TOP), .R_BOTTOM(R_BOTTOM), .C_FF(C_FF), .R_F(R_F), .C_F(C_F), .C_P(C_P),
      .SEG_A_PH1(SEG_A_PH1), .SEG_A_PH2(SEG_A_PH2), .SEG_VIN_OFF(SEG_VIN_OFF),
      .SEG_VIN_ON(SEG_VIN_ON), .STEP_S(STEP_S)
  ) dut (
      .vin(vin), .vref(vref), .rload(rload), .vinj(vinj), .vos(vos), .hold(hold), .cal(cal),
      .ss_go(ss_go), .trim(trim), .vout(vout), .vfb(vfb), .comp(comp), .vout_divider(vout_divider),
      .ramp(ramp), .q_in(q_in), .vc1(vc1), .vc2(vc2), .clk(clk), .ph1(ph1), .ph2(ph2),
      .segb(segb), .dec(dec));

  // run settings
  real vdd, iload, stop_us, save_us, every_ns;
  real tone_hz, tone_v, step_v, step_us, back_us, edge_ns, inj_v, start_us, comp0;
  real inj_hz[6];
  string out;
  integer file;

  function automatic real arg(input string name, input real fallback);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) value = fallback;
    return value;
  endfunction

  // VIN: source, tone, line step with linear edges
  function automatic real supply(input real t_s);
    real v, up, down;
    v = vdd + tone_v * $sin(2.0 * PI * tone_hz * t_s);
    if (step_v != 0.0) begin
      up   = (t_s - step_us * 1.0e-6) / (edge_ns * 1.0e-9);
      down = (t_s - back_us * 1.0e-6) / (edge_ns * 1.0e-9);
      up   = (up < 0.0) ? 0.0 : ((up > 1.0) ? 1.0 : up);
      down = (down < 0.0) ? 0.0 : ((down > 1.0) ? 1.0 : down);
      v    = v + step_v * (up - down);
    end
    return v;
  endfunction

  function automatic real injection(input real t_s);
    real v;
    v = 0.0;
    for (int k = 0; k < 6; k++)
      if (inj_hz[k] > 0.0) v = v + inj_v * $sin(2.0 * PI * inj_hz[k] * t_s);
    return v;
  endfunction

  initial begin
    vdd      = arg("vdd", 1.2);
    iload    = arg("iload", 5.0e-4);
    stop_us  = arg("stop_us", 10.0);
    save_us  = arg("save_us", 0.0);
    every_ns = arg("every_ns", 1.0);
    tone_hz  = arg("tone_hz", 0.0);
    tone_v   = arg("tone_v", 0.0);
    step_v   = arg("step_v", 0.0);
    step_us  = arg("step_us", 2.0);
    back_us  = arg("back_us", 5.5);
    edge_ns  = arg("edge_ns", 100.0);
    inj_v    = arg("inj_v", 0.0);
    start_us = arg("start_us", -1.0);
    comp0    = arg("comp0", 0.25);
    for (int k = 0; k < 6; k++) inj_hz[k] = arg($sformatf("inj%0d_hz", k + 1), 0.0);
    if (!$value$plusargs("out=%s", out)) out = "model.txt";

    vin   = vdd;
    vref  = 0.8;
    rload = (iload > 0.0) ? 2.5 / iload : 0.0;
    vinj  = 0.0;
    trim  = 5'd16;
    vos   = -error_amp_pkg::trim_offset_v(trim, 0.78e-3);   // an ideal calibration
    cal   = 1'b0;
    if (start_us >= 0.0) begin
      hold = 1'b1; ss_go = 1'b0;
    end else begin
      hold = 1'b0; ss_go = 1'b1;
    end
    #0.01;
    if (start_us < 0.0) dut.preset(2.5, comp0);

    file = $fopen(out, "w");
    if (file == 0) begin
      $fatal(1, "cannot write %s", out);
    end
    $fwrite(file, "time vin vout vout_divider comp q_in vfb\n");
    fork
      forever begin
        #(STEP_S * 1.0e9);
        vin  = supply($realtime * 1.0e-9);
        vinj = injection($realtime * 1.0e-9);
        if (start_us >= 0.0 && $realtime * 1.0e-3 >= start_us) begin
          hold = 1'b0; ss_go = 1'b1;
        end
      end
      forever begin
        if ($realtime * 1.0e-3 >= save_us)
          $fwrite(file, "%.6e %.9e %.9e %.9e %.9e %.9e %.9e\n", $realtime * 1.0e-9, vin, vout,
                  vout_divider, comp, q_in, vfb);
        #(every_ns);
      end
      begin
        #(stop_us * 1.0e3);
        $fclose(file);
        $finish;
      end
    join
  end
endmodule
