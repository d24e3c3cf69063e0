`timescale 1ns / 1ps

module baira_sar (
  input  logic        clk,
  input  logic        pd,
  input  logic        dec,
  input  logic [1:0]  range_mode,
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

  // 448 of the 512 units on vrf put the range threshold at 7/8 of FS/8, so a
  // range decision up to 12.5 mV low still leaves the input inside the fine range
  localparam logic [9:0] RANGE_TRIAL = 10'b11_1000_0000;

  logic [1:0] release_sync;
  logic       busy;
  logic [3:0] cycle;
  logic [9:0] trial;
  logic       flag;
  logic [1:0] mode;
  logic       decided;
  logic       top_rise;
  logic       top_fall;
  logic [9:0] kept;
  logic [8:0] result;
  logic       smp_q;
  logic [9:0] hi_q;
  logic       coarse_q;
  logic       len_q;
  logic [11:0] data_q;
  logic       range_q;
  logic       valid_q;

  // the bias wakes as soon as pd falls
  assign pda = pd;

  // release
  always_ff @(posedge clk or posedge pd) begin
    if (pd) release_sync <= 2'b00;
    else    release_sync <= {release_sync[0], 1'b1};
  end

  // trial bit kept on dec = 1, the signal being above the dac level
  assign kept   = dec ? hi_q : (hi_q & ~trial);
  assign result = kept[9:1];

  // 01 fine only, 10 coarse only, 00 and 11 take the comparator's decision
  assign decided = (mode == 2'b01) ? 1'b0 :
                   (mode == 2'b10) ? 1'b1 : dec;

  // sequencer
  always_ff @(posedge clk or posedge pd) begin
    if (pd) begin
      busy       <= 1'b0;
      cycle      <= 4'd0;
      trial      <= '0;
      flag       <= 1'b0;
      mode       <= 2'b00;
      smp_q      <= 1'b0;
      top_rise   <= 1'b1;
      hi_q       <= '0;
      coarse_q   <= 1'b0;
      len_q      <= 1'b0;
      data_q     <= '0;
      range_q    <= 1'b0;
      valid_q    <= 1'b0;
    end else if (release_sync[1]) begin
      valid_q <= 1'b0;

      if (!busy || cycle == LAST_CYCLE) begin
        busy     <= 1'b1;
        cycle    <= 4'd0;
        smp_q    <= 1'b1;
        top_rise <= 1'b1;
        hi_q     <= '0;
        trial    <= '0;
        coarse_q <= 1'b0;
        len_q    <= 1'b0;
        mode     <= range_mode;
      end else begin
        cycle <= cycle + 4'd1;
      end

      if (busy) begin
        case (cycle)
          4'd1: begin
            smp_q    <= 1'b0;
            top_rise <= 1'b0;
            hi_q     <= RANGE_TRIAL;
            len_q    <= 1'b1;
          end
          4'd2: begin
            flag     <= decided;
            coarse_q <= decided;
            hi_q     <= 10'b10_0000_0000;
            trial    <= 10'b10_0000_0000;
          end
          LAST_CYCLE: begin
            data_q  <= flag ? {result, 3'b100} : {3'b000, result};
            range_q <= flag;
            valid_q <= 1'b1;
          end
          default: begin
            if (cycle > 4'd2) begin
              hi_q  <= kept | (trial >> 1);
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

  // power-down levels forced by pd itself, so they hold from time zero,
  // before the first clock edge has cleared the registers
  assign top        = (top_rise & top_fall) | pd;
  assign smp        = smp_q & ~pd;
  assign hi         = hi_q & ~{10{pd}};
  assign coarse     = coarse_q & ~pd;
  assign len        = len_q & ~pd;
  assign data       = data_q & ~{12{pd}};
  assign range_flag = range_q & ~pd;
  assign valid      = valid_q & ~pd;

endmodule
