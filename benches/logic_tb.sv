`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD      = 83.333;
  localparam real VINN        = 0.2;
  localparam real FINE_LSB    = 0.1 / 512;
  localparam real COARSE_LSB  = 0.8 / 512;
  localparam real FS_EIGHTH   = 0.1;
  localparam int  CONVERSION  = 12;

  real         vinp;
  real         vinn;
  logic        clk;
  logic        pd;
  logic [11:0] data;
  logic        range_flag;
  logic        valid;

  int unsigned checks;
  int unsigned failures;
  real         stimulus[$];
  real         sampled[$];
  realtime     release_time;
  realtime     valid_rise;
  bit          first_after_release;
  int          cycles_since_valid;
  logic [11:0] last_data;
  logic        last_range;
  logic        last_valid;
  logic        last_pd;
  real         signal;
  logic [11:0] want;

  baira_model dut (
    .vinp(vinp), .vinn(vinn), .clk(clk), .pd(pd),
    .data(data), .range_flag(range_flag), .valid(valid)
  );

  initial clk = 1'b0;
  always #(PERIOD / 2) clk = ~clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("fail: %s at %0.1f ns", what, $realtime);
    end
  endtask

  function automatic logic [11:0] ideal_word(input real signal);
    int code;
    if (signal < FS_EIGHTH) begin
      code = $floor(signal / FINE_LSB);
      if (code < 0) code = 0;
      if (code > 511) code = 511;
      return 12'(code);
    end
    code = $floor(signal / COARSE_LSB);
    if (code > 511) code = 511;
    return {9'(code), 3'b100};
  endfunction

  // next input 20 ns after LEN rises. The model samples VINP on the fall of
  // TOP, which comes half a cycle earlier.
  always @(posedge dut.sar.len) begin
    #20;
    if (stimulus.size() > 0) vinp = VINN + stimulus.pop_front();
  end

  always @(negedge dut.sar.top)
    if (!pd) sampled.push_back(vinp - VINN);

  // an aborted conversion never reports
  always @(posedge pd) sampled.delete();

  always @(posedge valid) valid_rise = $realtime;

  // pins read in the middle of every cycle
  always @(negedge clk) begin
    if (pd === 1'b0 && last_pd === 1'b0) begin
      check(!(valid && last_valid), "VALID high for more than one cycle");
      if (data !== last_data || range_flag !== last_range)
        check(valid && !last_valid, $sformatf("DATA or RANGE changed without VALID (%0d to %0d)",
                                              last_data, data));
    end

    if (pd === 1'b0 && valid === 1'b1 && last_valid !== 1'b1) begin
      if (!first_after_release)
        check(cycles_since_valid == CONVERSION,
              $sformatf("VALID %0d cycles after the last one", cycles_since_valid));
      cycles_since_valid = 1;
      if (sampled.size() == 0) begin
        check(1'b0, "VALID without a sampled input");
      end else begin
        signal = sampled.pop_front();
        want = ideal_word(signal);
        check(data === want, $sformatf("word %0d at %0.3f mV, wanted %0d",
                                       data, signal * 1e3, want));
        check(range_flag === (signal >= FS_EIGHTH),
              $sformatf("RANGE %b at %0.3f mV", range_flag, signal * 1e3));
      end
      if (first_after_release) begin
        check(valid_rise - release_time > (CONVERSION + 2) * PERIOD
              && valid_rise - release_time < (CONVERSION + 3) * PERIOD,
              $sformatf("first VALID %0.1f ns after the release", valid_rise - release_time));
        first_after_release = 1'b0;
      end
    end else if (valid === 1'b0) begin
      cycles_since_valid++;
    end

    if (pd === 1'b1)
      check(valid === 1'b0, "VALID in power-down");

    last_data  = data;
    last_range = range_flag;
    last_valid = valid;
    last_pd    = pd;
  end

  task automatic check_power_down(input string when, input logic pda = 1'b1);
    check(dut.sar.pda === pda, $sformatf("PDA %b, not %b, %s", dut.sar.pda, pda, when));
    check(dut.sar.top === 1'b1, {"TOP not high ", when});
    check(dut.sar.smp === 1'b0, {"SMP not low ", when});
    check(dut.sar.hi === 10'b0, $sformatf("HI %b, not low, %s", dut.sar.hi, when));
    check(dut.sar.coarse === 1'b0, {"COARSE not low ", when});
    check(dut.sar.len === 1'b0, {"LEN not low ", when});
    check(data === 12'b0, $sformatf("DATA %0d, not low, %s", data, when));
    check(range_flag === 1'b0, {"RANGE not low ", when});
    check(valid === 1'b0, {"VALID not low ", when});
  endtask

  // three cycles of power-down, released 30 ns after a rising edge
  task automatic power_down(input string when);
    pd = 1'b1;
    #1;
    check_power_down({"at once, ", when});
    repeat (3) @(posedge clk);
    #10;
    check_power_down({"three cycles on, ", when});
    #20;
    pd = 1'b0;
    release_time = $realtime;
    first_after_release = 1'b1;

    // pda follows pd at once, and the rest hold until the synchroniser lets go
    #1;
    check_power_down({"at the release, ", when}, 1'b0);
    @(posedge clk);
    #10;
    check_power_down({"a cycle after the release, ", when}, 1'b0);
  endtask

  // a word still due five conversions after the last input counts as lost
  task automatic wait_for_words;
    realtime deadline;
    deadline = $realtime + (stimulus.size() + 5) * CONVERSION * PERIOD;
    while ((stimulus.size() > 0 || sampled.size() > 0 || first_after_release)
           && $realtime < deadline)
      @(posedge clk);
    check($realtime < deadline, "words due and not reported");
    stimulus.delete();
    first_after_release = 1'b0;
  endtask

  task automatic wait_for_valid(output bit seen);
    seen = 1'b0;
    repeat (2 * CONVERSION) begin
      @(posedge clk);
      #1;
      if (valid) begin
        seen = 1'b1;
        return;
      end
    end
  endtask

  initial begin
    int fine_codes[$];
    int coarse_codes[$];

    checks = 0;
    failures = 0;
    vinn = VINN;
    vinp = VINN + 50.098e-3;
    pd = 1'b0;
    first_after_release = 1'b0;
    cycles_since_valid = 0;

    // every bit set alone and cleared alone, both ends and the middle
    fine_codes = '{0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 510, 509, 507, 503, 495, 479,
                   447, 383, 255, 511, 170, 341, 357, 256, 255};
    coarse_codes = '{64, 128, 256, 65, 66, 68, 72, 80, 96, 510, 509, 507, 503, 495, 479,
                     447, 383, 255, 511, 170, 341, 400, 64};
    foreach (fine_codes[i]) stimulus.push_back((fine_codes[i] + 0.5) * FINE_LSB);
    foreach (coarse_codes[i]) stimulus.push_back((coarse_codes[i] + 0.5) * COARSE_LSB);

    // the range flag from both sides of FS/8, then clipping at both ends
    stimulus.push_back(FS_EIGHTH - 0.3 * FINE_LSB);
    stimulus.push_back(FS_EIGHTH + 0.3 * FINE_LSB);
    stimulus.push_back(FS_EIGHTH - 0.3 * FINE_LSB);
    stimulus.push_back(FS_EIGHTH + 0.3 * FINE_LSB);
    stimulus.push_back(-5e-3);
    stimulus.push_back(805e-3);
    stimulus.push_back(-5e-3);

    // pd is raised after time zero, because Icarus clears on its rising edge
    #10;
    @(posedge clk);
    #(PERIOD / 4);
    power_down("at start");
    wait_for_words();

    // power-down entered in every cycle, in the high and the low half in turn
    for (int cycle = 0; cycle < CONVERSION; cycle++) begin
      bit seen;
      wait_for_valid(seen);
      check(seen, $sformatf("no VALID ahead of the power-down in cycle %0d", cycle));
      if (!seen) continue;
      repeat (cycle) @(posedge clk);
      #((cycle % 2) ? 0.75 * PERIOD : 0.25 * PERIOD);
      check(dut.sar.cycle === 4'(cycle),
            $sformatf("power-down aimed at cycle %0d, 12 cycles after VALID, reached %0d",
                      cycle, dut.sar.cycle));
      stimulus.push_back((fine_codes[cycle] + 0.5) * FINE_LSB);
      stimulus.push_back((coarse_codes[cycle] + 0.5) * COARSE_LSB);
      power_down($sformatf("entered in cycle %0d", cycle));
      wait_for_words();
    end

    repeat (2) @(posedge clk);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(2000 * CONVERSION * PERIOD);
    $fatal(1, "logic bench did not finish");
  end

endmodule
