// Logic wrapper for ngspice co-simulation

`timescale 1ns / 1ps

module logic_cosim (
    // {clk, rst_n, y1, y2, k_force_en, k_force[5:0]}
    input  logic [10:0] digital_in,
    // {dout_valid, calibrating, cal_done, k[5:0]}
    output logic [8:0]  digital_out
);

  logic               clk, rst_n, y1, y2, k_force_en;
  logic signed [5:0]  k_force;
  logic signed [50:0] dout;
  logic               dout_valid;
  logic signed [40:0] dfast;
  logic signed [5:0]  k;
  logic               calibrating, cal_done;

  assign {clk, rst_n, y1, y2, k_force_en, k_force} = digital_in;
  assign digital_out = {dout_valid, calibrating, cal_done, k};

  modulator_logic logic_core (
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

  // Trace
  int   trace_file;
  int   cycle;
  logic y1_captured, y2_captured;

  initial begin
    cycle = 0;
    trace_file = $fopen("logic_trace.txt", "w");
    if (trace_file == 0) $fatal(1, "cannot write logic_trace.txt");
    $fdisplay(trace_file, "# cycle y1 y2 dfast dout dout_valid k");
  end

  // Log each edge with the bits it captured and the outputs it produced
  always @(posedge clk) begin
    cycle = cycle + 1;
    y1_captured = y1;
    y2_captured = y2;
    $fstrobe(trace_file, "%0d %0d %0d %0d %0d %0d %0d", cycle, y1_captured, y2_captured, dfast,
             dout, dout_valid, k);
    $fflush(trace_file);
  end

endmodule
