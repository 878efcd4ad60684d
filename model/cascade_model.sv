// Real-number model of the 2-2 cascade

`timescale 1ns / 1ps

module cascade_model
  import cascade_model_pkg::*;
(
    input  real  inp,
    input  real  inn,
    input  real  vrefp,
    input  real  vrefn,
    // The model takes differential signals only, so the common mode goes unused
    /* verilator lint_off UNUSEDSIGNAL */
    input  real  vcm,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic clk,
    output logic y1,
    output logic y2
);

  localparam int STAGES = 4;

  integrator_settings_t settings [1:STAGES];
  real cmp1_offset_v, cmp2_offset_v;
  real parameter_values [string];

  real reference, input_level;
  real level [1:STAGES];
  real noise [1:STAGES];
  logic [63:0] noise_state [1:STAGES];
  bit noise_enabled;

  bit replay_load;
  bit replay_bits;
  real replay_level [1:STAGES];
  logic replay_y1, replay_y2;

  // Read the parameter file
  function automatic real take(input string name);
    real value;
    if (!parameter_values.exists(name)) $fatal(1, "cascade_model: parameter %s missing", name);
    value = parameter_values[name];
    parameter_values.delete(name);
    return value;
  endfunction

  function automatic void read_parameters(input string path);
    int file;
    int line_number;
    string line;
    string words[$];
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cascade_model: cannot open parameter file %s", path);
    line_number = 0;
    while ($fgets(line, file) != 0) begin
      line_number++;
      split_words(line, words);
      if (words.size() == 0) continue;
      if (words.size() != 2)
        $fatal(1, "cascade_model: %s:%0d: expected 'name value', found %0d words", path,
               line_number, words.size());
      if (!is_number(words[1]))
        $fatal(1, "cascade_model: %s:%0d: %s is not a number: '%s'", path, line_number, words[0],
               words[1]);
      if (parameter_values.exists(words[0]))
        $fatal(1, "cascade_model: %s:%0d: %s given twice", path, line_number, words[0]);
      parameter_values[words[0]] = words[1].atoreal();
    end
    $fclose(file);

    for (int n = 1; n <= STAGES; n++) begin
      settings[n].sum_ratio = take($sformatf("int%0d_sum_ratio", n));
      settings[n].parasitic_ratio = take($sformatf("int%0d_parasitic_ratio", n));
      settings[n].gain_mid_db = take($sformatf("int%0d_gain_mid_db", n));
      settings[n].gain_neg_db = take($sformatf("int%0d_gain_neg_db", n));
      settings[n].gain_pos_db = take($sformatf("int%0d_gain_pos_db", n));
      settings[n].swing_v = take($sformatf("int%0d_swing_v", n));
      settings[n].transfer_0 = take($sformatf("int%0d_transfer_0", n));
      settings[n].transfer_1 = take($sformatf("int%0d_transfer_1", n));
      settings[n].transfer_2 = take($sformatf("int%0d_transfer_2", n));
      settings[n].transfer_3 = take($sformatf("int%0d_transfer_3", n));
      settings[n].level_1 = take($sformatf("int%0d_level_1", n));
      settings[n].level_2 = take($sformatf("int%0d_level_2", n));
      settings[n].level_step = take($sformatf("int%0d_level_step", n));
      settings[n].offset_v = take($sformatf("int%0d_offset_v", n));
      settings[n].noise_v = take($sformatf("int%0d_noise_v", n));
      if (settings[n].swing_v <= 0.0)
        $fatal(1, "cascade_model: int%0d_swing_v must be positive", n);
    end
    cmp1_offset_v = take("cmp1_offset_v");
    cmp2_offset_v = take("cmp2_offset_v");

    foreach (parameter_values[name]) $fatal(1, "cascade_model: unknown parameter %s", name);
  endfunction

  // Draw one noise sample of a stage
  function automatic real draw_noise(input int stage);
    real first;
    noise_state[stage] = xorshift(noise_state[stage]);
    first = uniform(noise_state[stage]);
    noise_state[stage] = xorshift(noise_state[stage]);
    return box_muller(first, uniform(noise_state[stage]));
  endfunction

  // Load parameters and seed the noise
  initial begin
    string path;
    longint seed;
    int noise_flag;
    replay_load = 1'b0;
    replay_bits = 1'b0;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "cascade_model: no +params=FILE given");
    read_parameters(path);
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("noise=%d", noise_flag)) noise_flag = 1;
    noise_enabled = noise_flag != 0;
    for (int n = 1; n <= STAGES; n++) begin
      noise_state[n] = noise_stream_seed(seed, n);
      noise[n] = noise_enabled ? draw_noise(n) : 0.0;
    end
  end

  // Draw the next cycle's noise
  always @(posedge clk) begin
    for (int n = 1; n <= STAGES; n++) noise[n] <= noise_enabled ? draw_noise(n) : 0.0;
  end

  assign reference = vrefp - vrefn;
  assign input_level = (inp - inn) / reference;

  // Integrators
  delaying_integrator #(
      .INPUT_GAIN(0.25),
      .FIRST_DAC_GAIN(0.25),
      .SECOND_DAC_GAIN(0.0)
  ) int1 (
      .clk,
      .settings(settings[1]),
      .reference,
      .signal(input_level),
      .first_bit(y1),
      .second_bit(1'b0),
      .noise(noise[1]),
      .load(replay_load),
      .load_level(replay_level[1]),
      .level(level[1])
  );

  delaying_integrator #(
      .INPUT_GAIN(0.5),
      .FIRST_DAC_GAIN(0.25),
      .SECOND_DAC_GAIN(0.0)
  ) int2 (
      .clk,
      .settings(settings[2]),
      .reference,
      .signal(level[1]),
      .first_bit(y1),
      .second_bit(1'b0),
      .noise(noise[2]),
      .load(replay_load),
      .load_level(replay_level[2]),
      .level(level[2])
  );

  delaying_integrator #(
      .INPUT_GAIN(1.0),
      .FIRST_DAC_GAIN(0.375),
      .SECOND_DAC_GAIN(0.25)
  ) int3 (
      .clk,
      .settings(settings[3]),
      .reference,
      .signal(level[2]),
      .first_bit(y1),
      .second_bit(y2),
      .noise(noise[3]),
      .load(replay_load),
      .load_level(replay_level[3]),
      .level(level[3])
  );

  delaying_integrator #(
      .INPUT_GAIN(0.5),
      .FIRST_DAC_GAIN(0.25),
      .SECOND_DAC_GAIN(0.0)
  ) int4 (
      .clk,
      .settings(settings[4]),
      .reference,
      .signal(level[3]),
      .first_bit(y2),
      .second_bit(1'b0),
      .noise(noise[4]),
      .load(replay_load),
      .load_level(replay_level[4]),
      .level(level[4])
  );

  // Comparators, deciding 1 at or above their offset
  assign y1 = replay_bits ? replay_y1 : level[2] >= cmp1_offset_v / reference;
  assign y2 = replay_bits ? replay_y2 : level[4] >= cmp2_offset_v / reference;

  // Integrator outputs in volts
  function automatic real output_volts(input int stage);
    return level[stage] * reference;
  endfunction

  // Replay a recorded run
  // A loaded state takes effect at the next rising edge, which then skips its update.
  task automatic replay_start(input real v1, input real v2, input real v3, input real v4);
    replay_level[1] = v1 / reference;
    replay_level[2] = v2 / reference;
    replay_level[3] = v3 / reference;
    replay_level[4] = v4 / reference;
    replay_load = 1'b1;
  endtask

  task automatic replay_step(input logic bit1, input logic bit2);
    replay_load = 1'b0;
    replay_bits = 1'b1;
    replay_y1 = bit1;
    replay_y2 = bit2;
  endtask

endmodule
