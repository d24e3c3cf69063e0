`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real PERIOD = 83.333;

  logic        clk;
  logic        pd;
  logic        dec;
  logic [1:0]  range_mode;
  logic        smp;
  logic        top;
  logic [9:0]  hi;
  logic        coarse;
  logic        len;
  logic        pda;
  logic [11:0] data;
  logic        range_flag;
  logic        valid;

  int unsigned unknown_in_reset;
  int unsigned unknown_after_release;
  int unsigned samples;
  logic [15:0] lfsr;

  baira_sar dut (
    .clk(clk), .pd(pd), .dec(dec), .range_mode(range_mode), .smp(smp), .top(top), .hi(hi), .coarse(coarse),
    .len(len), .pda(pda), .data(data), .range_flag(range_flag), .valid(valid)
  );

  wire [28:0] outputs = {smp, top, hi, coarse, len, pda, data, range_flag, valid};

  function automatic int unsigned count_unknown(input logic [28:0] bits);
    int unsigned count = 0;
    for (int i = 0; i < 29; i++)
      if (bits[i] === 1'bx || bits[i] === 1'bz) count++;
    return count;
  endfunction

  task automatic sample(inout int unsigned total, input string phase);
    int unsigned count = count_unknown(outputs);
    samples++;
    if (count != 0)
      $display("unknown: %0d output bits in %s at %0.1f ns (%b)", count, phase, $realtime, outputs);
    total += count;
  endtask

  initial begin
    unknown_in_reset = 0;
    unknown_after_release = 0;
    samples = 0;
    lfsr = 16'hace1;

    // every input unknown from time zero
    clk        = 1'bx;
    pd         = 1'bx;
    dec        = 1'bx;
    range_mode = 2'bxx;
    #100;

    // pd rises with the clock still unknown, the case in which only the
    // asynchronous clear can set the registers
    pd = 1'b1;
    #1;
    repeat (10) begin
      sample(unknown_in_reset, "power-down, clock unknown");
      #(PERIOD / 2);
    end

    // the clock starts while pd is high and dec and the mode stay unknown
    repeat (6) begin
      clk = 1'b1;
      #(PERIOD / 4);
      sample(unknown_in_reset, "power-down, clock running");
      #(PERIOD / 4);
      clk = 1'b0;
      #(PERIOD / 4);
      sample(unknown_in_reset, "power-down, clock running");
      #(PERIOD / 4);
    end

    // release with every input known, then four conversions with a
    // pseudo-random decision pattern and a pseudo-random mode, changed in
    // the middle of every conversion
    dec = 1'b0;
    range_mode = 2'b01;
    #(PERIOD / 3);
    pd = 1'b0;
    #(PERIOD / 3);
    for (int step = 0; step < 4 * 12 + 4; step++) begin
      clk = 1'b1;
      #(PERIOD / 4);
      sample(unknown_after_release, "after release");
      #(PERIOD / 4);
      clk = 1'b0;
      #(PERIOD / 8);
      dec = lfsr[0];
      if (step % 12 == 6) range_mode = lfsr[2:1];
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      #(PERIOD / 8);
      sample(unknown_after_release, "after release");
      #(PERIOD / 4);
    end

    $display("samples = %0d", samples);
    $display("unknown_in_reset = %0d", unknown_in_reset);
    $display("unknown_after_release = %0d", unknown_after_release);
    $display("unknown_outputs = %0d", unknown_in_reset + unknown_after_release);
    $finish;
  end

endmodule
