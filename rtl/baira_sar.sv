`timescale 1ns / 1ps

module baira_sar (
  input  logic        clk,
  input  logic        pd,
  input  logic        dec,
  output logic        smp,
  output logic        top,
  output logic [9:0]  hi,
  output logic        coarse,
  output logic        len,
  output logic        pda,
  output logic [11:0] data,
  output logic        range_flag,
  output logic        valid
);

  localparam logic [3:0] LAST_CYCLE = 4'd11;

  logic [1:0] release_sync;
  logic       busy;
  logic [3:0] cycle;
  logic [9:0] trial;
  logic       flag;
  logic       top_rise;
  logic       top_fall;
  logic [9:0] kept;
  logic [8:0] result;

  // the bias wakes as soon as pd falls
  assign pda = pd;

  // release
  always_ff @(posedge clk or posedge pd) begin
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};
  end

  // trial bit kept on dec = 1, the signal being above the dac level
  assign kept   = dec ? hi : (hi & ~trial);
  assign result = kept[9:1];

  // sequencer
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      busy       <= 1'b0;
      cycle      <= 4'd0;
      trial      <= '0;
      flag       <= 1'b0;
      smp        <= 1'b0;
      top_rise   <= 1'b1;
      hi         <= '0;
      coarse     <= 1'b0;
      len        <= 1'b0;
      data       <= '0;
      range_flag <= 1'b0;
      valid      <= 1'b0;
    end else if (release_sync[1]) begin
      valid <= 1'b0;

      if (!busy || cycle == LAST_CYCLE) begin
        busy     <= 1'b1;
        cycle    <= 4'd0;
        smp      <= 1'b1;
        top_rise <= 1'b1;
        hi       <= '0;
        trial    <= '0;
        coarse   <= 1'b0;
        len      <= 1'b0;
      end else begin
        cycle <= cycle + 4'd1;
      end

      if (busy) begin
        case (cycle)
          4'd1: begin
            smp      <= 1'b0;
            top_rise <= 1'b0;
            hi       <= '1;
            len      <= 1'b1;
          end
          4'd2: begin
            flag   <= dec;
            coarse <= dec;
            hi     <= 10'b10_0000_0000;
            trial  <= 10'b10_0000_0000;
          end
          LAST_CYCLE: begin
            data       <= flag ? {result, 3'b100} : {3'b000, result};
            range_flag <= flag;
            valid      <= 1'b1;
          end
          default: begin
            if (cycle > 4'd2) begin
              hi    <= kept | (trial >> 1);
              trial <= trial >> 1;
            end
          end
        endcase
      end
    end
  end

  // top plates open on the falling edge of cycle 1, half a cycle before the
  // bottom plates leave the inputs; the rising-edge copy holds them open to
  // the end of cycle 11, so the and of the two never glitches
  always_ff @(negedge clk or posedge pd) begin
    if (pd) top_fall <= 1'b1;
    else    top_fall <= !(busy && cycle == 4'd1);
  end

  assign top = top_rise & top_fall;

endmodule
