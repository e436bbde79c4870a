// ------------------------------------------------------------------------------------------
// cal_ctrl_cosim.sv  one-vector wrapper of cal_ctrl for ngspice d_cosim
// ------------------------------------------------------------------------------------------
`timescale 1ns / 1ps

// Vectors, most significant bit first: in = {clk, en, dec}; out = {hold, cal, trim[4:0], ss_go, ready}
module cal_ctrl_cosim (
    input  logic [2:0] in_bus,
    output logic [8:0] out_bus
);

  logic       hold, cal, ss_go, ready;
  logic [4:0] trim;

  cal_ctrl u_cal_ctrl (
      .clk  (in_bus[2]),
      .en   (in_bus[1]),
      .dec  (in_bus[0]),
      .hold (hold),
      .cal  (cal),
      .trim (trim),
      .ss_go(ss_go),
      .ready(ready)
  );

  assign out_bus = {hold, cal, trim, ss_go, ready};

endmodule
