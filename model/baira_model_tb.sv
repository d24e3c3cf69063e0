`timescale 1ns / 1ps

module baira_model_tb;

  localparam real HALF_PERIOD_NS = 41.667;

  real         vinp, vinn;
  logic        clk, pd;
  logic [1:0]  range_mode;
  logic [11:0] data;
  logic        range_flag, valid;

  baira_model dut (.vinp, .vinn, .clk, .pd, .range_mode, .data, .range_flag, .valid);

  string  input_path, record_path;
  integer input_file, record_file;
  integer conversions, done, started, idle_cycles;
  real    input_uv [$];
  integer input_mode [$];
  real    vinn_v;

  initial begin
    real value;
    integer mode_value;
    if (!$value$plusargs("inputs=%s", input_path)) $fatal(1, "baira_model_tb: +inputs=FILE is needed");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "baira_model_tb: +record=FILE is needed");
    if (!$value$plusargs("vinn=%f", vinn_v)) vinn_v = 0.2;

    input_file = $fopen(input_path, "r");
    if (input_file == 0) $fatal(1, "baira_model_tb: can't open %s", input_path);
    while ($fscanf(input_file, "%f %d", value, mode_value) == 2) begin
      if (mode_value < 0 || mode_value > 3) $fatal(1, "baira_model_tb: mode %0d in %s", mode_value, input_path);
      input_uv.push_back(value);
      input_mode.push_back(mode_value);
    end
    if (!$feof(input_file)) $fatal(1, "baira_model_tb: unreadable line in %s", input_path);
    $fclose(input_file);
    conversions = input_uv.size();
    if (conversions == 0) $fatal(1, "baira_model_tb: no inputs in %s", input_path);

    record_file = $fopen(record_path, "w");
    if (record_file == 0) $fatal(1, "baira_model_tb: can't write %s", record_path);

    done = 0;
    started = 0;
    idle_cycles = 0;
    vinn = vinn_v;
    vinp = vinn_v + 1e-6 * input_uv[0];
    range_mode = 2'(input_mode[0]);
    clk = 1'b0;
    pd = 1'b0;

    // pd rises after time zero so that icarus runs the clear
    #10 pd = 1'b1;
    #(4 * 2 * HALF_PERIOD_NS) pd = 1'b0;
  end

  always #(HALF_PERIOD_NS) clk = ~clk;

  // the logic takes the mode at the first edge of a conversion, so the next
  // conversion's mode is set once this one has sampled, as a sensor would
  always @(negedge dut.sar.top) begin
    if (!pd) begin
      started = started + 1;
      if (started < conversions) range_mode = 2'(input_mode[started]);
    end
  end

  // the word is read half a cycle after valid rises, before the next
  // conversion releases its top plates
  always @(negedge clk) begin
    idle_cycles = idle_cycles + 1;
    if (idle_cycles > 40) $fatal(1, "baira_model_tb: no word for 40 cycles after %0d conversions", done);
    if (valid) begin
      idle_cycles = 0;
      $fwrite(record_file, "conversion %0d %.3f %0d %0d\n", done + 1, input_uv[done], data, range_flag);
      done = done + 1;
      if (done == conversions) begin
        $fclose(record_file);
        $finish;
      end
      vinp = vinn_v + 1e-6 * input_uv[done];
    end
  end

endmodule
