`timescale 1ns / 1ps

module baira_analog_model #(
  parameter real DECISION_NS = 3.0
) (
  input  real        vinp,
  input  real        vinn,
  input  logic       clk,
  input  logic       smp,
  input  logic       top,
  input  logic [9:0] hi,
  input  logic       coarse,
  input  logic       len,
  input  logic       pda,
  output logic       dec
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam int  GROUPS = 10;

  // weight[0] is hi[9] (BP8), weight[9] is hi[0] (BPD)
  real weight [GROUPS];
  real weight_sum;
  real top_capacitance_p, top_capacitance_n;
  real offset, pedestal, comparator_noise, temperature;
  real vrh, vrf, vrl;
  bit  noise_on;
  integer seed;

  real ktc_sigma, sampled_term;
  real top_difference, comparator_draw;
  real spare_gauss;
  bit  spare_ready;

  // parameter file
  function automatic int parameter_index(input string name);
    if (name == "weight_bp8") return 0;
    if (name == "weight_bp7") return 1;
    if (name == "weight_bp6") return 2;
    if (name == "weight_bp5") return 3;
    if (name == "weight_bp4") return 4;
    if (name == "weight_bp3") return 5;
    if (name == "weight_bp2") return 6;
    if (name == "weight_bp1") return 7;
    if (name == "weight_bp0") return 8;
    if (name == "weight_bpd") return 9;
    if (name == "top_capacitance_p_f") return 10;
    if (name == "top_capacitance_n_f") return 11;
    if (name == "offset_v") return 12;
    if (name == "noise_v") return 13;
    if (name == "temperature_c") return 14;
    if (name == "vrh_v") return 15;
    if (name == "vrf_v") return 16;
    if (name == "vrl_v") return 17;
    if (name == "vcm_v") return 18;
    if (name == "vinn_v") return 19;
    if (name == "pedestal_v") return 20;
    return -1;
  endfunction

  task automatic read_params(input string path);
    int    fd, count, index;
    string line, name;
    real   value;
    bit    [20:0] seen;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "baira_analog_model: can't open parameter file %s", path);
    seen = '0;
    while ($fgets(line, fd) != 0) begin
      count = $sscanf(line, "%s %f", name, value);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (count != 2) $fatal(1, "baira_analog_model: unreadable line in %s: %s", path, line);
      index = parameter_index(name);
      if (index < 0) $fatal(1, "baira_analog_model: unknown parameter %s in %s", name, path);
      seen[index] = 1;
      if (index < GROUPS) weight[index] = value;
      else case (index)
        10: top_capacitance_p = value;
        11: top_capacitance_n = value;
        12: offset = value;
        13: comparator_noise = value;
        14: temperature = value;
        15: vrh = value;
        16: vrf = value;
        17: vrl = value;
        20: pedestal = value;
        // only differences reach the decision, and vinn comes in on its pin
        default: ;
      endcase
    end
    $fclose(fd);
    if (seen != '1) $fatal(1, "baira_analog_model: %s lacks parameters (found %b)", path, seen);
    if (top_capacitance_p <= 0.0 || top_capacitance_n <= 0.0 || comparator_noise < 0.0)
      $fatal(1, "baira_analog_model: capacitance or noise out of range in %s", path);
  endtask

  // sum over groups of w_k v(BPk) for every setting of {coarse, hi}, so that a
  // decision is one look-up; a loop over the groups at every decision made icarus
  // three times slower
  real level [2048];

  task build_levels();
    real vrefh;
    weight_sum = 0.0;
    for (int group = 0; group < GROUPS; group++) weight_sum += weight[group];
    for (int setting = 0; setting < 2048; setting++) begin
      vrefh = setting[10] ? vrh : vrf;
      level[setting] = 0.0;
      for (int group = 0; group < GROUPS; group++)
        level[setting] += weight[group] * (setting[GROUPS - 1 - group] ? vrefh : vrl);
    end
  endtask

  // gaussian draws, box-muller on the seeded $random
  function real uniform();
    int unsigned bits;
    bits = $random(seed);
    return (real'(bits) + 0.5) / 4294967296.0;
  endfunction

  function real gauss();
    real radius, angle;
    if (spare_ready) begin
      spare_ready = 0;
      return spare_gauss;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 6.283185307179586 * uniform();
    spare_gauss = radius * $sin(angle);
    spare_ready = 1;
    return radius * $cos(angle);
  endfunction

  initial begin
    string path;
    int noise_arg;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "baira_analog_model: +params=FILE is needed");
    read_params(path);
    build_levels();
    ktc_sigma = $sqrt(BOLTZMANN * (temperature + 273.15)
                      * (1.0 / top_capacitance_p + 1.0 / top_capacitance_n));
    noise_on = 1;
    if ($value$plusargs("noise=%d", noise_arg)) noise_on = noise_arg != 0;
    seed = 1;
    void'($value$plusargs("seed=%d", seed));
    spare_ready = 0;
    sampled_term = 0.0;
    dec = 1'b0;
  end

  // sampling: the top plates leave vcm with the pedestal of the opening
  // switches and one kt/c draw of both plates
  always @(negedge top) begin
    real ktc_draw;
    ktc_draw = noise_on ? gauss() * ktc_sigma : 0.0;

    // bn steps from vinn to vrl, both 0.2 V at the bench; the n array is taken
    // to match the p array
    sampled_term = weight_sum * (vinn - vrl - vinp) + pedestal + ktc_draw;
  end

  // comparison on the falling clock edge, with
  // v(topp) - v(topn) = sum of w_k (v(BPk) - vinp) + pedestal + n_ktc
  always @(negedge clk) begin
    if (len && !pda) begin
      top_difference = level[{coarse, hi}] + sampled_term;
      comparator_draw = noise_on ? gauss() * comparator_noise : 0.0;
      dec <= #(DECISION_NS) (offset + comparator_draw > top_difference);
    end
  end

  // the sr latch holds dec; power-down clears it
  always @(posedge pda) dec <= 1'b0;

endmodule
