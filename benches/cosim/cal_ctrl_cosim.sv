// ------------------------------------------------------------------------------------------
// cal_ctrl_cosim.sv  one-vector wrapper of cal_ctrl for ngspice d_cosim
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// Vectors, most significant bit first: in = {clk, en, por_n, loss, dec};
// out = {hold, cal, preset, trim[4:0], ss_go, ready}
//
// Without plusargs the outputs are cal_ctrl's. With +settled_trim=N (0..31) they are the
// levels cal_ctrl holds once it is done (hold 0, cal 0, preset 0, trim N, ss_go 1, ready 1): the line
// and loadstep benches start there, past calibration and soft-start, where the logic only
// holds its outputs. cal_ctrl itself still runs; its outputs are not used then.
module cal_ctrl_cosim (
    input  logic [4:0] in_bus,
    output logic [9:0] out_bus
);

  logic       hold, cal, preset, ss_go, ready;
  logic [4:0] trim;

  // Two-state, so the select is never unknown at time 0
  bit         settled;
  int         settled_trim;

  initial begin
    settled = bit'($value$plusargs("settled_trim=%d", settled_trim));
    if (settled && (settled_trim < 0 || settled_trim > 31)) begin
      $display("cal_ctrl_cosim: settled_trim=%0d is outside 0..31", settled_trim);
      $finish;
    end
  end

  cal_ctrl u_cal_ctrl (
      .clk   (in_bus[4]),
      .en    (in_bus[3]),
      .por_n (in_bus[2]),
      .loss  (in_bus[1]),
      .dec   (in_bus[0]),
      .hold  (hold),
      .cal   (cal),
      .preset(preset),
      .trim  (trim),
      .ss_go (ss_go),
      .ready (ready)
  );

  assign out_bus = settled ? {1'b0, 1'b0, 1'b0, 5'(settled_trim), 1'b1, 1'b1}
                           : {hold, cal, preset, trim, ss_go, ready};

endmodule
