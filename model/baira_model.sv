`timescale 1ns / 1ps

module baira_model (
  input  real         vinp,
  input  real         vinn,
  input  logic        clk,
  input  logic        pd,
  input  logic [1:0]  range_mode,
  output logic [11:0] data,
  output logic        range_flag,
  output logic        valid
);

  logic       dec, smp, top, coarse, len, pda;
  logic [9:0] hi;

  baira_sar sar (
    .clk, .pd, .dec, .range_mode, .smp, .top, .hi, .coarse, .len, .pda,
    .data, .range_flag, .valid
  );

  baira_analog_model #(.DECISION_NS(3.0)) analog (
    .vinp, .vinn, .clk, .smp, .top, .hi, .coarse, .len, .pda, .dec
  );

endmodule
