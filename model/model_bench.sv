// Model and logic testbench

`timescale 1ns / 1ps

module model_bench
  import cascade_model_pkg::*;
;

  localparam real VCM = 0.8;
  localparam real VREFP = 1.1;
  localparam real VREFN = 0.5;
  localparam real FULL_SCALE = 0.6;
  localparam int CALIBRATION_LIMIT = 65536;

  logic clk;
  logic rst_n;
  real inp, inn, vrefp, vrefn, vcm;
  logic y1, y2;

  logic k_force_en;
  logic signed [5:0] k_force;
  logic signed [50:0] dout;
  logic dout_valid;
  logic signed [40:0] dfast;
  logic signed [5:0] k;
  logic cal_done;
  // The record marks the end of the search by cal_done alone
  /* verilator lint_off UNUSEDSIGNAL */
  logic calibrating;
  /* verilator lint_on UNUSEDSIGNAL */

  cascade_model model (
      .inp,
      .inn,
      .vrefp,
      .vrefn,
      .vcm,
      .clk,
      .y1,
      .y2
  );

  modulator_logic logic_unit (
      .clk,
      .rst_n,
      .y1,
      .y2,
      .k_force_en,
      .k_force,
      .dout,
      .dout_valid,
      .dfast,
      .k,
      .calibrating,
      .cal_done
  );

  // Clock, rising at 50 ns and every 100 ns after
  initial clk = 1'b0;
  always #50 clk = ~clk;

  // Options
  string out_path, replay_path, input_mode;
  int cycles, settle, tone_bin, tone_length, forced_code;
  real level, search_level;
  bit calibrate, replaying;
  int out_file;

  // Sequence state
  int cycle, switch_cycle, cal_done_cycle, recorded;
  bit recording;
  int replay_file, line_number, replay_start_cycle, replayed;
  real start_states[4];

  // Drive the differential input
  task automatic drive(input real differential);
    inp = VCM + 0.5 * differential;
    inn = VCM - 0.5 * differential;
  endtask

  function automatic real measured_input(input int now, input int start);
    longint phase;
    if (input_mode == "dc") return level * FULL_SCALE;
    phase = (longint'(tone_bin) * (longint'(now) - longint'(start))) % longint'(tone_length);
    return level * FULL_SCALE * $sin(6.283185307179586 * real'(phase) / real'(tone_length));
  endfunction

  // Write one record line
  // The logic carries U and V in units of 4; they are written in whole units.
  task automatic write_row(input int now);
    $fwrite(out_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %.17g %.17g %.17g %.17g %.17g\n",
            now, y1, y2, logic_unit.y_full, logic_unit.y0_term, 4 * int'(logic_unit.u_quarter),
            4 * int'(logic_unit.v_quarter), k, cal_done, dout_valid, dout, dfast,
            model.output_volts(1), model.output_volts(2), model.output_volts(3),
            model.output_volts(4), inp - inn);
  endtask

  // Record one cycle, then drive the input that its rising edge samples
  // The cycle steps hold no timing control and no file read on the right of
  // &&. Verilator 5.046 drops variable updates across a timing control in a
  // loop left by break, and calls $fgets there even when the left side is false.
  task record_step();

    // Hold the search level until calibration ends
    if (switch_cycle < 0) begin
      if (cal_done) begin
        cal_done_cycle = cycle;
        switch_cycle = cycle;
        $display("model_bench: cal_done at cycle %0d, k = %0d", cycle, k);
      end else if (cycle >= CALIBRATION_LIMIT) begin
        $fatal(1, "model_bench: cal_done still low at cycle %0d after reset release", cycle);
      end
    end
    drive(switch_cycle < 0 ? search_level * FULL_SCALE : measured_input(cycle, switch_cycle));

    // Start recording after the settle count
    if (!recording && switch_cycle >= 0 && cycle >= switch_cycle + settle) begin
      recording = 1'b1;
      $fwrite(out_file, "# cascade_model record\n");
      $fwrite(out_file, "# cal_done_cycle %0d k %0d\n", cal_done_cycle, k);
      $fwrite(out_file, "# cycle y1 y2 word y0 u v k cal_done dout_valid dout dfast");
      $fwrite(out_file, " v1 v2 v3 v4 input\n");
      $display("model_bench: recording %0d cycles from cycle %0d", cycles, cycle);
    end
    if (recording) begin
      write_row(cycle);
      recorded++;
      if (recorded % 16384 == 0) $display("model_bench: %0d cycles recorded", recorded);
      if (recorded == cycles) begin
        $fclose(out_file);
        $finish;
      end
    end
    cycle++;
  endtask

  // Read the replay start states
  task read_replay_start();
    string line;
    string words[$];
    bit started;
    replay_file = $fopen(replay_path, "r");
    if (replay_file == 0) $fatal(1, "model_bench: cannot open replay file %s", replay_path);
    line_number = 0;
    started = 1'b0;
    while (!started) begin
      if ($fgets(line, replay_file) == 0) break;
      line_number++;
      split_words(line, words);
      if (words.size() > 0) begin
        if (words.size() != 6 || words[0] != "start" || !is_integer(words[1]))
          $fatal(1, "model_bench: %s:%0d: expected 'start CYCLE V1 V2 V3 V4'", replay_path,
                 line_number);
        for (int n = 0; n < 4; n++) begin
          if (!is_number(words[n+2]))
            $fatal(1, "model_bench: %s:%0d: bad state '%s'", replay_path, line_number, words[n+2]);
          start_states[n] = words[n+2].atoreal();
        end
        replay_start_cycle = words[1].atoi();
        started = 1'b1;
      end
    end
    if (!started) $fatal(1, "model_bench: %s holds no start line", replay_path);
    replayed = 0;
    $fwrite(out_file, "# cascade_model replay\n");
    $fwrite(out_file, "# cycle v1 v2 v3 v4\n");
  endtask

  // Write the last replayed cycle, then apply the next input and bits
  task replay_step();
    string line;
    string words[$];
    if (replayed > 0)
      $fwrite(out_file, "%0d %.17g %.17g %.17g %.17g\n", replay_start_cycle + replayed,
              model.output_volts(1), model.output_volts(2), model.output_volts(3),
              model.output_volts(4));

    words.delete();
    while (words.size() == 0) begin
      if ($fgets(line, replay_file) == 0) break;
      line_number++;
      split_words(line, words);
    end
    if (words.size() == 0) begin
      if (replayed == 0) $fatal(1, "model_bench: %s holds no cycle lines", replay_path);
      $display("model_bench: replayed %0d cycles from cycle %0d", replayed, replay_start_cycle);
      $fclose(replay_file);
      $fclose(out_file);
      $finish;
    end

    if (words.size() != 4 || !is_integer(words[0]) || !is_number(words[1])
        || !(words[2] == "0" || words[2] == "1") || !(words[3] == "0" || words[3] == "1"))
      $fatal(1, "model_bench: %s:%0d: expected 'CYCLE INPUT_V Y1 Y2'", replay_path, line_number);
    if (words[0].atoi() != replay_start_cycle + replayed)
      $fatal(1, "model_bench: %s:%0d: cycle %s where %0d was due", replay_path, line_number,
             words[0], replay_start_cycle + replayed);
    drive(words[1].atoreal());
    model.replay_step(words[2] == "1", words[3] == "1");
    replayed++;
  endtask

  // Main sequence
  initial begin
    rst_n = 1'b0;
    vrefp = VREFP;
    vrefn = VREFN;
    vcm = VCM;
    drive(0.0);
    k_force_en = 1'b1;
    k_force = '0;

    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "model_bench: no +out=FILE given");
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 65536;
    if (!$value$plusargs("settle=%d", settle)) settle = 256;
    if (!$value$plusargs("input=%s", input_mode)) input_mode = "tone";
    if (!$value$plusargs("level=%f", level)) level = 0.5;
    if (!$value$plusargs("tone_bin=%d", tone_bin)) tone_bin = 101;
    if (!$value$plusargs("tone_length=%d", tone_length)) tone_length = 65536;
    if (!$value$plusargs("search_level=%f", search_level)) search_level = 0.05;
    calibrate = $test$plusargs("calibrate");
    replaying = $value$plusargs("replay=%s", replay_path);
    if (!$value$plusargs("k_force=%d", forced_code)) forced_code = 0;
    else if (calibrate) $fatal(1, "model_bench: +k_force and +calibrate exclude each other");
    if (input_mode != "dc" && input_mode != "tone")
      $fatal(1, "model_bench: +input=%s is neither dc nor tone", input_mode);
    if (cycles <= 0 || settle < 0 || tone_length <= 0)
      $fatal(1, "model_bench: +cycles and +tone_length must be positive, +settle not negative");
    if (forced_code < -32 || forced_code > 31)
      $fatal(1, "model_bench: +k_force=%0d is outside -32 to 31", forced_code);

    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "model_bench: cannot write %s", out_path);

    // Load replay states at the first rising edge, which then skips its update
    if (replaying) begin
      read_replay_start();
      rst_n = 1'b1;
      #10 model.replay_start(start_states[0], start_states[1], start_states[2], start_states[3]);
    end else begin
      k_force_en = !calibrate;
      k_force = 6'(forced_code);
      switch_cycle = calibrate ? -1 : 0;
      cal_done_cycle = -1;
      recording = 1'b0;
      recorded = 0;
      cycle = 0;
      #20 rst_n = 1'b1;
      record_step();
    end
  end

  // Step once a cycle between rising edges
  always @(negedge clk) begin
    if (replaying) replay_step();
    else record_step();
  end

endmodule
