// Modulator logic testbench

`timescale 1ns / 1ps

module modulator_logic_tb;

  localparam real PERIOD_NS = 100.0;
  localparam int RESET_CYCLES = 3;

  logic               clk = 1'b0;
  logic               rst_n = 1'b1;
  logic               y1 = 1'b0;
  logic               y2 = 1'b0;
  logic               k_force_en = 1'b0;
  logic signed [5:0]  k_force = 6'sd0;
  logic signed [50:0] dout;
  logic               dout_valid;
  logic signed [40:0] dfast;
  logic signed [5:0]  k;
  logic               calibrating;
  logic               cal_done;

  modulator_logic dut (
      .clk(clk),
      .rst_n(rst_n),
      .y1(y1),
      .y2(y2),
      .k_force_en(k_force_en),
      .k_force(k_force),
      .dout(dout),
      .dout_valid(dout_valid),
      .dfast(dfast),
      .k(k),
      .calibrating(calibrating),
      .cal_done(cal_done)
  );

  always #(PERIOD_NS / 2.0) clk = ~clk;

  string bits_path, out_path, line;
  int    bits_file, out_file, cycles, k_value, reset_unknowns, reset_left;

  // Reduce with XOR because Icarus 13 reports a concatenation holding a
  // signed vector as unknown under $isunknown.
  function automatic bit outputs_unknown();
    return (^{dout, dout_valid, dfast, k, calibrating, cal_done}) === 1'bx;
  endfunction

  function automatic bit is_bit(input byte character);
    return character == "0" || character == "1";
  endfunction

  // Read one "y1 y2" line, after any "reset N" lines, stopping the run on anything else
  task automatic read_bits(input int cycle);
    int held;
    if ($fgets(line, bits_file) == 0) $fatal(1, "bit stream ends before cycle %0d", cycle);
    while (line.len() > 6 && line.substr(0, 5) == "reset ") begin
      if ($sscanf(line, "reset %d", held) != 1 || $isunknown(held) || held <= 0)
        $fatal(1, "garbled reset line at cycle %0d: %s", cycle, line);
      reset_left = held;
      if ($fgets(line, bits_file) == 0) $fatal(1, "bit stream ends before cycle %0d", cycle);
    end
    if (line.len() < 3 || !is_bit(line[0]) || line[1] != " " || !is_bit(line[2])
        || (line.len() > 3 && line[3] != "\n" && line[3] != "\r"))
      $fatal(1, "garbled bit stream at cycle %0d: %s", cycle, line);
    y1 = (line[0] == "1");
    y2 = (line[2] == "1");
  endtask

  // Report each change of search state with the four search sums
  logic [2:0] state_last = '0;

  task automatic report_state(input int cycle);
    if (dut.state !== state_last)
      $display("search %s at cycle %0d sums %0d %0d %0d %0d", dut.state.name(), cycle,
               dut.sum_k1, dut.sum_k2, dut.sum_k3, dut.sum_k4);
    state_last = dut.state;
  endtask

  initial begin
    reset_unknowns = 0;

    // Open the files
    if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "no +bits=FILE");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "no +out=FILE");
    bits_file = $fopen(bits_path, "r");
    if (bits_file == 0) $fatal(1, "cannot open %s", bits_path);
    if ($fgets(line, bits_file) == 0 || $sscanf(line, "cycles %d", cycles) != 1
        || $isunknown(cycles) || cycles <= 0)
      $fatal(1, "bit stream %s has no cycle count", bits_path);
    out_file = $fopen(out_path, "w");
    if (out_file == 0) $fatal(1, "cannot write %s", out_path);

    // Force the pole code when asked
    if ($value$plusargs("k_force=%d", k_value)) begin
      if (k_value < -32 || k_value > 31) $fatal(1, "k_force %0d out of range", k_value);
      k_force_en = 1'b1;
      k_force = 6'(k_value);
    end

    // Reset, unless the run checks that unknowns are caught
    if (!$test$plusargs("skip_reset")) begin
      #1 rst_n = 1'b0;
      #1 if (outputs_unknown()) reset_unknowns++;
    end
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      if (outputs_unknown()) reset_unknowns++;
    end
    rst_n = 1'b1;

    // Apply one bit pair an edge, and log the outputs after that edge
    $fdisplay(out_file, "# cycle dout dout_valid dfast k calibrating cal_done");
    reset_left = 0;
    for (int cycle = 0; cycle < cycles; cycle++) begin
      read_bits(cycle);

      // Hold rst_n low for the lines that follow a reset line
      rst_n = (reset_left == 0);
      if (reset_left > 0) reset_left--;
      @(negedge clk);
      if (outputs_unknown()) reset_unknowns++;
      report_state(cycle);
      $fdisplay(out_file, "%0d %0d %0d %0d %0d %0d %0d", cycle, dout, dout_valid, dfast, k,
                calibrating, cal_done);
    end
    if ($fgets(line, bits_file) != 0 && line.len() > 0 && line != "\n")
      $fatal(1, "bit stream has more lines than its count of %0d", cycles);

    $fclose(out_file);
    $fclose(bits_file);
    $display("cycles = %0d", cycles);
    $display("reset_unknowns = %0d", reset_unknowns);
    if (reset_unknowns != 0) $fatal(1, "outputs were unknown after reset");
    $display("logic bench done");
    $finish;
  end

endmodule
