`timescale 1ns / 1ps

module logic_tb;

  localparam real PERIOD      = 83.333;
  localparam real VINN        = 0.2;
  localparam real FINE_LSB    = 0.1 / 512;
  localparam real COARSE_LSB  = 0.8 / 512;
  localparam real FS_EIGHTH   = 0.1;
  localparam real THRESHOLD   = 0.0875;
  localparam int  CONVERSION  = 12;

  localparam logic [1:0] AUTOMATIC   = 2'b00;
  localparam logic [1:0] FINE_ONLY   = 2'b01;
  localparam logic [1:0] COARSE_ONLY = 2'b10;
  localparam logic [1:0] AUTOMATIC_11 = 2'b11;

  real         vinp;
  real         vinn;
  logic        clk;
  logic        pd;
  logic [1:0]  range_mode;
  logic [11:0] data;
  logic        range_flag;
  logic        valid;

  int unsigned checks;
  int unsigned failures;
  real         stimulus[$];
  logic [1:0]  stimulus_mode[$];
  bit          stimulus_scrambled[$];
  real         sampled[$];
  logic [1:0]  sampled_mode[$];
  logic [1:0]  start_mode;
  logic [1:0]  pending_mode;
  bit          scramble_next;
  realtime     release_time;
  realtime     valid_rise;
  bit          first_after_release;
  int          cycles_since_valid;
  logic [11:0] last_data;
  logic        last_range;
  logic        last_valid;
  logic        last_pd;
  real         signal;
  logic [1:0]  mode;
  logic [11:0] want;

  baira_model dut (
    .vinp(vinp), .vinn(vinn), .clk(clk), .pd(pd), .range_mode(range_mode),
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

  function automatic bit coarse_range(input real signal, input logic [1:0] mode);
    if (mode == FINE_ONLY) return 1'b0;
    if (mode == COARSE_ONLY) return 1'b1;
    return signal >= THRESHOLD;
  endfunction

  function automatic logic [11:0] ideal_word(input real signal, input logic [1:0] mode);
    int code;
    if (coarse_range(signal, mode)) begin
      code = $floor(signal / COARSE_LSB);
      if (code < 0) code = 0;
      if (code > 511) code = 511;
      return {9'(code), 3'b100};
    end
    code = $floor(signal / FINE_LSB);
    if (code < 0) code = 0;
    if (code > 511) code = 511;
    return 12'(code);
  endfunction

  function automatic real fine_centre(input int code);
    return (code + 0.5) * FINE_LSB;
  endfunction

  function automatic real coarse_centre(input int code);
    return (code + 0.5) * COARSE_LSB;
  endfunction

  task automatic add(input real signal, input logic [1:0] mode, input bit scrambled = 1'b0);
    stimulus.push_back(signal);
    stimulus_mode.push_back(mode);
    stimulus_scrambled.push_back(scrambled);
  endtask

  // next input and mode 20 ns after LEN rises. The model samples VINP on the
  // fall of TOP, which comes half a cycle earlier, and the logic takes the mode
  // at the start of the next conversion, so both apply to the next word.
  always @(posedge dut.sar.len) begin
    #20;
    if (stimulus.size() > 0) begin
      vinp = VINN + stimulus.pop_front();
      pending_mode = stimulus_mode.pop_front();
      scramble_next = stimulus_scrambled.pop_front();
      range_mode = pending_mode;
    end
  end

  // mode pins as they stand on the edge that starts sampling
  always @(posedge dut.sar.smp) start_mode = range_mode;

  // in a scrambled conversion the mode pins take the three other values in
  // turn at every falling edge, and the next conversion's mode is put back in
  // cycle 11
  always @(posedge dut.sar.smp) begin
    if (scramble_next) begin
      scramble_next = 1'b0;
      for (int cycle = 0; cycle < CONVERSION - 1; cycle++) begin
        @(negedge clk);
        range_mode = start_mode ^ 2'(cycle % 3 + 1);
      end
      @(negedge clk);
      range_mode = pending_mode;
    end
  end

  always @(negedge dut.sar.top)
    if (!pd) begin
      sampled.push_back(vinp - VINN);
      sampled_mode.push_back(start_mode);
    end

  // an aborted conversion never reports
  always @(posedge pd) begin
    sampled.delete();
    sampled_mode.delete();
  end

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
        mode = sampled_mode.pop_front();
        want = ideal_word(signal, mode);
        check(data === want, $sformatf("word %0d at %0.3f mV in mode %b, wanted %0d",
                                       data, signal * 1e3, mode, want));
        check(range_flag === coarse_range(signal, mode),
              $sformatf("RANGE %b at %0.3f mV in mode %b", range_flag, signal * 1e3, mode));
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
    check(dut.sar.mode === 2'b00, $sformatf("held mode %b, not cleared, %s", dut.sar.mode, when));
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
    stimulus_mode.delete();
    stimulus_scrambled.delete();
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
    int forced_coarse_codes[$];
    logic [1:0] modes[$];
    logic [1:0] entered;

    checks = 0;
    failures = 0;
    vinn = VINN;
    vinp = VINN + 50.098e-3;
    pd = 1'b0;
    range_mode = AUTOMATIC;
    pending_mode = AUTOMATIC;
    scramble_next = 1'b0;
    first_after_release = 1'b0;
    cycles_since_valid = 0;

    // every bit set alone and cleared alone, both ends and the middle, in
    // fine only and, below the threshold, in the automatic mode
    fine_codes = '{0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 510, 509, 507, 503, 495, 479,
                   447, 383, 255, 511, 170, 341, 357, 256, 255};
    foreach (fine_codes[i]) add(fine_centre(fine_codes[i]), FINE_ONLY);
    foreach (fine_codes[i])
      if (fine_codes[i] < 448) add(fine_centre(fine_codes[i]), AUTOMATIC);

    // coarse codes from 64 up in both automatic modes, and from 0 up in
    // coarse only
    coarse_codes = '{64, 128, 256, 65, 66, 68, 72, 80, 96, 510, 509, 507, 503, 495, 479,
                     447, 383, 255, 511, 170, 341, 400, 64};
    forced_coarse_codes = '{0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 510, 509, 507, 503, 495,
                            479, 447, 383, 255, 511, 63, 56, 170, 341};
    foreach (coarse_codes[i])
      add(coarse_centre(coarse_codes[i]), (i % 2) ? AUTOMATIC_11 : AUTOMATIC);
    foreach (forced_coarse_codes[i]) add(coarse_centre(forced_coarse_codes[i]), COARSE_ONLY);

    // the automatic decision from both sides of 87.5 mV, then coarse codes
    // between the threshold and FS/8
    add(THRESHOLD - 0.3 * FINE_LSB, AUTOMATIC);
    add(THRESHOLD + 0.3 * FINE_LSB, AUTOMATIC);
    add(THRESHOLD - 0.3 * FINE_LSB, AUTOMATIC_11);
    add(THRESHOLD + 0.3 * FINE_LSB, AUTOMATIC_11);
    add(THRESHOLD - 0.3 * FINE_LSB, AUTOMATIC);
    add(coarse_centre(56), AUTOMATIC);
    add(coarse_centre(60), AUTOMATIC_11);
    add(coarse_centre(63), AUTOMATIC);

    // FS/8 from both sides, automatic and fine only
    add(FS_EIGHTH - 0.3 * FINE_LSB, AUTOMATIC);
    add(FS_EIGHTH + 0.3 * FINE_LSB, AUTOMATIC);
    add(FS_EIGHTH - 0.3 * FINE_LSB, FINE_ONLY);
    add(FS_EIGHTH + 0.3 * FINE_LSB, FINE_ONLY);
    add(150e-3, FINE_ONLY);
    add(400e-3, FINE_ONLY);
    add(fine_centre(486), FINE_ONLY);

    // clipping at both ends in every mode
    for (int value = 0; value < 4; value++) begin
      add(-5e-3, 2'(value));
      add(805e-3, 2'(value));
    end
    add(-5e-3, AUTOMATIC);

    // every ordered pair of modes, at a signal where fine only gives another
    // word (95 mV) and at one where coarse only does (50 mV)
    modes = '{AUTOMATIC, FINE_ONLY, AUTOMATIC, COARSE_ONLY, AUTOMATIC, AUTOMATIC_11, FINE_ONLY,
              COARSE_ONLY, FINE_ONLY, AUTOMATIC_11, COARSE_ONLY, AUTOMATIC_11, AUTOMATIC};
    foreach (modes[i]) add(fine_centre(486), modes[i]);
    foreach (modes[i]) add(fine_centre(256), modes[i]);

    // scrambled conversions
    for (int value = 0; value < 4; value++) begin
      add(fine_centre(486), 2'(value), 1'b1);
      add(fine_centre(256), 2'(value), 1'b1);
    end
    add(fine_centre(256), AUTOMATIC);

    // pd is raised after time zero, because Icarus clears on its rising edge
    #10;
    @(posedge clk);
    #(PERIOD / 4);
    power_down("at start");
    wait_for_words();

    // power-down entered in every cycle in each mode, in the high and the low
    // half of the cycle in turn
    for (int value = 0; value < 4; value++) begin
      entered = 2'(value);
      for (int cycle = 0; cycle < CONVERSION; cycle++) begin
        bit seen;
        @(negedge clk);
        range_mode = entered;
        wait_for_valid(seen);
        check(seen, $sformatf("no VALID ahead of the power-down in cycle %0d", cycle));
        if (!seen) continue;
        repeat (cycle) @(posedge clk);
        #((cycle % 2) ? 0.75 * PERIOD : 0.25 * PERIOD);
        check(dut.sar.cycle === 4'(cycle),
              $sformatf("power-down aimed at cycle %0d, 12 cycles after VALID, reached %0d",
                        cycle, dut.sar.cycle));
        check(dut.sar.mode === entered,
              $sformatf("mode %b held ahead of the power-down, not %b", dut.sar.mode, entered));
        add(fine_centre(fine_codes[cycle]), entered);
        add(coarse_centre(coarse_codes[cycle]), entered);
        power_down($sformatf("entered in cycle %0d, mode %b", cycle, entered));
        wait_for_words();
      end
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
