// Modulator cancellation logic

`timescale 1ns / 1ps

module modulator_logic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               y1,
    input  logic               y2,
    input  logic               k_force_en,
    input  logic signed [5:0]  k_force,
    output logic signed [50:0] dout,
    output logic               dout_valid,
    output logic signed [40:0] dfast,
    output logic signed [5:0]  k,
    output logic               calibrating,
    output logic               cal_done
);

  localparam int SINC5_WIDTH = 31;
  localparam int SINC3_WIDTH = 41;
  localparam int FILL_WORDS = 5;

  // Retiming flops
  logic y1_meta, y1_sync, y2_meta, y2_sync;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      y1_meta <= 1'b0;
      y1_sync <= 1'b0;
      y2_meta <= 1'b0;
      y2_sync <= 1'b0;
    end else begin
      y1_meta <= y1;
      y1_sync <= y1_meta;
      y2_meta <= y2;
      y2_sync <= y2_meta;
    end
  end

  // Bit history
  logic [4:1] y1_delay;
  logic [2:1] y2_delay;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      y1_delay <= '0;
      y2_delay <= '0;
    end else begin
      y1_delay <= {y1_delay[3:1], y1_sync};
      y2_delay <= {y2_delay[1], y2_sync};
    end
  end

  // Cancellation terms
  function automatic logic signed [3:0] bit_pair(input logic first, input logic second);
    // Return 2 * (first + second) with each bit taken as +1 or -1
    case ({first, second})
      2'b11:   bit_pair = 4'sd4;
      2'b00:   bit_pair = -4'sd4;
      default: bit_pair = 4'sd0;
    endcase
  endfunction

  logic signed [3:0] w_now, w_last, w_before;
  logic signed [5:0] y0_term;
  logic signed [4:0] u_term;
  logic signed [3:0] v_term;

  assign w_now    = bit_pair(y2_sync, y1_delay[2]);
  assign w_last   = bit_pair(y2_delay[1], y1_delay[3]);
  assign w_before = bit_pair(y2_delay[2], y1_delay[4]);

  assign y0_term = (y1_delay[2] ? 6'sd1 : -6'sd1) + 6'(w_now) - 6'(w_last) - 6'(w_last)
                   + 6'(w_before);
  assign u_term  = 5'(w_last) - 5'(w_before);
  assign v_term  = w_before;

  // Pole code
  assign k = k_force_en ? k_force : 6'sd0;
  assign calibrating = 1'b0;
  assign cal_done = 1'b0;

  logic signed [16:0] k_times_2000;
  logic signed [11:0] k_squared;

  assign k_times_2000 = 17'(k) * 17'sd2000;
  assign k_squared    = 12'(k) * 12'(k);

  // Full-rate cancelled word scaled by 10^6
  logic signed [25:0] y_full;

  assign y_full = 26'(y0_term) * 26'sd1000000 + 26'(k_times_2000) * 26'(u_term)
                  + 26'(k_squared) * 26'(v_term);

  // Decimation phase
  logic [4:0] phase;
  logic       decimate;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) phase <= '0;
    else phase <= phase + 5'd1;
  end

  assign decimate = (phase == 5'd31);

  // Sinc5 chains for Y0, U and V
  // Integrators and combs wrap in two's complement, which is exact because
  // SINC5_WIDTH covers 17 * 32^5, the largest output magnitude.
  logic signed [SINC5_WIDTH-1:0] sinc5_in        [3];
  logic signed [SINC5_WIDTH-1:0] sinc5_integ     [3][5];
  logic signed [SINC5_WIDTH-1:0] sinc5_comb_in   [3][5];
  logic signed [SINC5_WIDTH-1:0] sinc5_comb_last [3][5];
  logic signed [SINC5_WIDTH-1:0] sinc5_comb_out  [3];
  logic signed [SINC5_WIDTH-1:0] sinc5_word      [3];

  assign sinc5_in[0] = SINC5_WIDTH'(y0_term);
  assign sinc5_in[1] = SINC5_WIDTH'(u_term);
  assign sinc5_in[2] = SINC5_WIDTH'(v_term);

  for (genvar chain = 0; chain < 3; chain++) begin : g_sinc5
    always_comb begin
      logic signed [SINC5_WIDTH-1:0] value;
      value = sinc5_integ[chain][4];
      for (int stage = 0; stage < 5; stage++) begin
        sinc5_comb_in[chain][stage] = value;
        value = value - sinc5_comb_last[chain][stage];
      end
      sinc5_comb_out[chain] = value;
    end

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        for (int stage = 0; stage < 5; stage++) begin
          sinc5_integ[chain][stage] <= '0;
          sinc5_comb_last[chain][stage] <= '0;
        end
        sinc5_word[chain] <= '0;
      end else begin
        sinc5_integ[chain][0] <= sinc5_integ[chain][0] + sinc5_in[chain];
        for (int stage = 1; stage < 5; stage++)
          sinc5_integ[chain][stage] <= sinc5_integ[chain][stage] + sinc5_integ[chain][stage-1];
        if (decimate) begin
          for (int stage = 0; stage < 5; stage++)
            sinc5_comb_last[chain][stage] <= sinc5_comb_in[chain][stage];
          sinc5_word[chain] <= sinc5_comb_out[chain];
        end
      end
    end
  end

  // Sinc3 chain for dfast
  // Wraps like the sinc5 chains, and SINC3_WIDTH covers 17,516,096 * 32^3.
  logic signed [SINC3_WIDTH-1:0] sinc3_integ     [3];
  logic signed [SINC3_WIDTH-1:0] sinc3_comb_in   [3];
  logic signed [SINC3_WIDTH-1:0] sinc3_comb_last [3];
  logic signed [SINC3_WIDTH-1:0] sinc3_comb_out;

  always_comb begin
    logic signed [SINC3_WIDTH-1:0] value;
    value = sinc3_integ[2];
    for (int stage = 0; stage < 3; stage++) begin
      sinc3_comb_in[stage] = value;
      value = value - sinc3_comb_last[stage];
    end
    sinc3_comb_out = value;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int stage = 0; stage < 3; stage++) begin
        sinc3_integ[stage] <= '0;
        sinc3_comb_last[stage] <= '0;
      end
      dfast <= '0;
    end else begin
      sinc3_integ[0] <= sinc3_integ[0] + SINC3_WIDTH'(y_full);
      for (int stage = 1; stage < 3; stage++)
        sinc3_integ[stage] <= sinc3_integ[stage] + sinc3_integ[stage-1];
      if (decimate) begin
        for (int stage = 0; stage < 3; stage++)
          sinc3_comb_last[stage] <= sinc3_comb_in[stage];
        dfast <= sinc3_comb_out;
      end
    end
  end

  // Word count while the sinc5 chains fill
  logic [2:0] words_seen;
  logic       word_ready, word_valid;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      words_seen <= '0;
      word_ready <= 1'b0;
      word_valid <= 1'b0;
    end else begin
      word_ready <= decimate;
      word_valid <= decimate && (words_seen == 3'(FILL_WORDS));
      if (decimate && words_seen != 3'(FILL_WORDS)) words_seen <= words_seen + 3'd1;
    end
  end

  // Weighted sum of the sinc5 words, one cycle after decimation
  logic signed [50:0] dout_sum;

  assign dout_sum = 51'(sinc5_word[0]) * 51'sd1000000 + 51'(sinc5_word[1]) * 51'(k_times_2000)
                    + 51'(sinc5_word[2]) * 51'(k_squared);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dout <= '0;
      dout_valid <= 1'b0;
    end else begin
      dout_valid <= word_valid;
      if (word_ready) dout <= dout_sum;
    end
  end

endmodule
