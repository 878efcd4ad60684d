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

  // Word widths
  // Each width holds the largest magnitude that any bit stream can produce,
  // so the chains may wrap in two's complement and still end exact.
  localparam int Y0_WIDTH = 27;     // sinc5 word of Y0, up to 33,697,504
  localparam int U_WIDTH = 22;      // sinc5 word of U / 4, up to 1,256,320
  localparam int V_WIDTH = 27;      // sinc5 word of V / 4, up to 2^25
  localparam int CHAIN_WIDTH = 27;
  localparam int SINC3_WIDTH = 36;  // dfast, up to 33,097,644,288
  localparam int DOUT_WIDTH = 46;   // dout, up to 33,815,316,553,728
  localparam int ALPHA_WIDTH = 32;  // 250000 d3Y0 / 2^15, up to 666,040,771
  localparam int BETA_WIDTH = 27;   // 2000 d3U / 4 / 2^8, up to 46,284,656
  localparam int THIRD_WIDTH = 29;  // third difference of a word, up to 87,299,296
  localparam int SUM_WIDTH = 57;    // sum of alpha beta products and the shared adder
  localparam int SUM_K2_WIDTH = 56;
  localparam int SUM_K3_WIDTH = 49;
  localparam int SUM_K4_WIDTH = 47;
  localparam int FILL_WORDS = 5;

  // Search schedule
  localparam int SETTLE_WORDS = 16;
  localparam int SEARCH_WORDS = 1900;

  // Reset synchroniser
  logic rst_meta, rst_sync_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_meta <= 1'b1;
      rst_sync_n <= rst_meta;
    end
  end

  // Retiming flops
  logic y1_meta, y1_sync, y2_meta, y2_sync;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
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

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      y1_delay <= '0;
      y2_delay <= '0;
    end else begin
      y1_delay <= {y1_delay[3:1], y1_sync};
      y2_delay <= {y2_delay[1], y2_sync};
    end
  end

  // Cancellation terms
  // w = 2 (y2 + z^-2 y1) is always 4 times a pair sum, so U and V are
  // carried in units of 4, which narrows their chains.
  function automatic logic signed [1:0] bit_pair(input logic first, input logic second);
    // Return (first + second) / 2 with each bit taken as +1 or -1
    case ({first, second})
      2'b11:   bit_pair = 2'sd1;
      2'b00:   bit_pair = -2'sd1;
      default: bit_pair = 2'sd0;
    endcase
  endfunction

  logic signed [1:0] pair_now, pair_last, pair_before;
  logic signed [5:0] y0_term;
  logic signed [2:0] u_quarter;
  logic signed [1:0] v_quarter;

  assign pair_now    = bit_pair(y2_sync, y1_delay[2]);
  assign pair_last   = bit_pair(y2_delay[1], y1_delay[3]);
  assign pair_before = bit_pair(y2_delay[2], y1_delay[4]);

  assign y0_term   = (y1_delay[2] ? 6'sd1 : -6'sd1) + 6'sd4 * 6'(pair_now)
                     - 6'sd8 * 6'(pair_last) + 6'sd4 * 6'(pair_before);
  assign u_quarter = 3'(pair_last) - 3'(pair_before);
  assign v_quarter = pair_before;

  // Pole code in use
  // Take a forced code from the pins rather than from the k register, which
  // loads it one edge late, so that the first samples after reset use it too.
  logic signed [5:0]  k_in_use;
  logic signed [18:0] k_times_8000;
  logic signed [13:0] k_squared_times_4;

  assign k_in_use          = k_force_en ? k_force : k;
  assign k_times_8000      = 19'(k_in_use) * 19'sd8000;
  assign k_squared_times_4 = 14'(k_in_use) * 14'(k_in_use) * 14'sd4;

  // Full-rate cancelled word scaled by 10^6
  logic signed [25:0] y_full;

  assign y_full = 26'(y0_term) * 26'sd1000000 + 26'(k_times_8000) * 26'(u_quarter)
                  + 26'(k_squared_times_4) * 26'(v_quarter);

  // Decimation phase
  logic [4:0] phase;
  logic       decimate;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) phase <= '0;
    else phase <= phase + 5'd1;
  end

  assign decimate = (phase == 5'd31);

  // Sinc5 chains for Y0, U / 4 and V / 4
  logic signed [CHAIN_WIDTH-1:0] sinc5_in   [3];
  logic signed [CHAIN_WIDTH-1:0] sinc5_word [3];
  logic signed [CHAIN_WIDTH-1:0] sinc5_next [3];

  assign sinc5_in[0] = CHAIN_WIDTH'(y0_term);
  assign sinc5_in[1] = CHAIN_WIDTH'(u_quarter);
  assign sinc5_in[2] = CHAIN_WIDTH'(v_quarter);

  for (genvar chain = 0; chain < 3; chain++) begin : g_sinc5
    localparam int Width = (chain == 0) ? Y0_WIDTH : (chain == 1) ? U_WIDTH : V_WIDTH;

    logic signed [Width-1:0] integ     [5];
    logic signed [Width-1:0] comb_in   [5];
    logic signed [Width-1:0] comb_last [5];
    logic signed [Width-1:0] comb_out;
    logic signed [Width-1:0] word;

    always_comb begin
      logic signed [Width-1:0] value;
      value = integ[4];
      for (int stage = 0; stage < 5; stage++) begin
        comb_in[stage] = value;
        value = value - comb_last[stage];
      end
      comb_out = value;
    end

    always_ff @(posedge clk or negedge rst_sync_n) begin
      if (!rst_sync_n) begin
        for (int stage = 0; stage < 5; stage++) begin
          integ[stage] <= '0;
          comb_last[stage] <= '0;
        end
        word <= '0;
      end else begin
        integ[0] <= integ[0] + Width'(sinc5_in[chain]);
        for (int stage = 1; stage < 5; stage++) integ[stage] <= integ[stage] + integ[stage-1];
        if (decimate) begin
          for (int stage = 0; stage < 5; stage++) comb_last[stage] <= comb_in[stage];
          word <= comb_out;
        end
      end
    end

    assign sinc5_word[chain] = CHAIN_WIDTH'(word);
    assign sinc5_next[chain] = CHAIN_WIDTH'(comb_out);
  end

  // Sinc3 chain for dfast
  logic signed [SINC3_WIDTH-1:0] sinc3_integ     [3];
  logic signed [SINC3_WIDTH-1:0] sinc3_comb_in   [3];
  logic signed [SINC3_WIDTH-1:0] sinc3_comb_last [3];
  logic signed [SINC3_WIDTH-1:0] sinc3_comb_out;
  logic signed [SINC3_WIDTH-1:0] dfast_word;

  always_comb begin
    logic signed [SINC3_WIDTH-1:0] value;
    value = sinc3_integ[2];
    for (int stage = 0; stage < 3; stage++) begin
      sinc3_comb_in[stage] = value;
      value = value - sinc3_comb_last[stage];
    end
    sinc3_comb_out = value;
  end

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      for (int stage = 0; stage < 3; stage++) begin
        sinc3_integ[stage] <= '0;
        sinc3_comb_last[stage] <= '0;
      end
      dfast_word <= '0;
    end else begin
      sinc3_integ[0] <= sinc3_integ[0] + SINC3_WIDTH'(y_full);
      for (int stage = 1; stage < 3; stage++)
        sinc3_integ[stage] <= sinc3_integ[stage] + sinc3_integ[stage-1];
      if (decimate) begin
        for (int stage = 0; stage < 3; stage++) sinc3_comb_last[stage] <= sinc3_comb_in[stage];
        dfast_word <= sinc3_comb_out;
      end
    end
  end

  assign dfast = 41'(dfast_word);

  // Search states
  typedef enum logic [2:0] {
    Idle,
    Settle,
    Accumulate,
    Normalise,
    Scan,
    Finish,
    Done,
    Forced
  } search_state_t;

  search_state_t state;

  assign calibrating = (state == Settle) || (state == Accumulate) || (state == Normalise)
                       || (state == Scan) || (state == Finish);
  assign cal_done = (state == Done);

  // Steps of the shared multiplier
  // Each word takes the three dout products in phases 0 to 2 and, while
  // the search accumulates, the scaling and the five search products in
  // phases 3 to 9. The scan owns the multiplier and the adder until it ends.
  typedef enum logic [3:0] {
    StepNone,
    StepDoutY0,
    StepDoutU,
    StepDoutV,
    StepAlpha,
    StepBeta,
    StepAlphaBeta,
    StepBetaBeta,
    StepAlphaGamma,
    StepBetaGamma,
    StepGammaGamma,
    StepHorner4,
    StepHorner3,
    StepHorner2,
    StepHorner1
  } step_t;

  step_t      step;
  logic [1:0] horner_step;
  logic       dout_steps;

  assign dout_steps = (state != Normalise) && (state != Scan) && (state != Finish);

  always_comb begin
    step = StepNone;
    if (state == Scan) begin
      case (horner_step)
        2'd0:    step = StepHorner4;
        2'd1:    step = StepHorner3;
        2'd2:    step = StepHorner2;
        default: step = StepHorner1;
      endcase
    end else if (dout_steps && phase <= 5'd2) begin
      case (phase)
        5'd0:    step = StepDoutY0;
        5'd1:    step = StepDoutU;
        default: step = StepDoutV;
      endcase
    end else if (state == Accumulate) begin
      case (phase)
        5'd3:    step = StepAlpha;
        5'd4:    step = StepBeta;
        5'd5:    step = StepAlphaBeta;
        5'd6:    step = StepBetaBeta;
        5'd7:    step = StepAlphaGamma;
        5'd8:    step = StepBetaGamma;
        5'd9:    step = StepGammaGamma;
        default: step = StepNone;
      endcase
    end
  end

  // Search registers
  // The search scores third differences of the words, which offset the sinc5
  // droop towards the band edge, so that thermal noise scatters the pick less
  // than with first differences. With a = d3Y0 / 4,
  // b = d3U / 16 and c = d3V / 16 the power is
  // P(k) = 256 sum (250000 a + 2000 k b + k^2 c)^2. The search forms
  // alpha = 250000 a / 2^13, beta = 2000 b / 2^6 and gamma = c, and drops low
  // product bits so that P(k) - P(0) = 2^40 (s1 t + s2 t^2 + s3 t^3 + s4 t^4)
  // with t = k / 32 and s1 to s4 the four sums. The sum of a^2 adds the same
  // P(0) to every code and is not kept.
  logic signed [ALPHA_WIDTH-1:0] alpha;
  logic signed [BETA_WIDTH-1:0]  beta;
  logic signed [V_WIDTH-1:0]     gamma;
  logic signed [CHAIN_WIDTH-1:0] first_difference [3];
  logic signed [CHAIN_WIDTH-1:0] first_last       [3];
  logic signed [CHAIN_WIDTH-1:0] first_before     [3];
  logic signed [THIRD_WIDTH-1:0] third_difference [3];
  logic signed [SUM_WIDTH-1:0]    sum_k1;
  logic signed [SUM_K2_WIDTH-1:0] sum_k2;
  logic signed [SUM_K3_WIDTH-1:0] sum_k3;
  logic signed [SUM_K4_WIDTH-1:0] sum_k4;
  logic signed [DOUT_WIDTH-1:0]  work;
  logic signed [DOUT_WIDTH-1:0]  dout_word;
  logic signed [5:0]             k_scan, best_k;
  logic signed [31:0]            best_power;

  // Shared multiplier and adder
  logic signed [31:0]          multiplicand;
  logic signed [26:0]          multiplier;
  logic signed [58:0]          product;
  logic signed [SUM_WIDTH-1:0] addend, total;

  always_comb begin
    multiplicand = '0;
    multiplier = '0;
    case (step)
      StepDoutY0: begin
        multiplicand = 32'(sinc5_word[0]);
        multiplier = 27'sd1000000;
      end
      StepDoutU: begin
        multiplicand = 32'(sinc5_word[1]);
        multiplier = 27'(k_times_8000);
      end
      StepDoutV: begin
        multiplicand = 32'(sinc5_word[2]);
        multiplier = 27'(k_squared_times_4);
      end
      StepAlpha: begin
        multiplicand = alpha;
        multiplier = 27'sd250000;
      end
      StepBeta: begin
        multiplicand = 32'(beta);
        multiplier = 27'sd2000;
      end
      StepAlphaBeta: begin
        multiplicand = alpha;
        multiplier = beta;
      end
      StepBetaBeta: begin
        multiplicand = 32'(beta);
        multiplier = beta;
      end
      StepAlphaGamma: begin
        multiplicand = alpha;
        multiplier = gamma;
      end
      StepBetaGamma: begin
        multiplicand = 32'(beta);
        multiplier = gamma;
      end
      StepGammaGamma: begin
        multiplicand = 32'(gamma);
        multiplier = gamma;
      end
      StepHorner4: begin
        multiplicand = 32'(sum_k4);
        multiplier = 27'(k_scan);
      end
      StepHorner3, StepHorner2, StepHorner1: begin
        multiplicand = 32'(work);
        multiplier = 27'(k_scan);
      end
      default: ;
    endcase
  end

  assign product = 59'(multiplicand) * 59'(multiplier);

  always_comb begin
    addend = '0;
    case (step)
      StepDoutY0:     addend = '0;
      StepDoutU:      addend = SUM_WIDTH'(work);
      StepDoutV:      addend = SUM_WIDTH'(work);
      StepAlphaBeta:  addend = sum_k1;
      StepBetaBeta:   addend = SUM_WIDTH'(sum_k2);
      StepAlphaGamma: addend = SUM_WIDTH'(sum_k2);
      StepBetaGamma:  addend = SUM_WIDTH'(sum_k3);
      StepGammaGamma: addend = SUM_WIDTH'(sum_k4);
      StepHorner4:    addend = SUM_WIDTH'(sum_k3);
      StepHorner3:    addend = SUM_WIDTH'(sum_k2);
      StepHorner2:    addend = sum_k1;
      default:        addend = '0;
    endcase
  end

  // Drop low product bits through one shifter. A case over separately shifted
  // copies of the product holds Yosys in ABC's SAT sweep for over 15 minutes.
  logic [4:0] product_shift;

  always_comb begin
    case (step)
      StepAlpha:      product_shift = 5'd15;
      StepBeta:       product_shift = 5'd8;
      StepAlphaBeta:  product_shift = 5'd11;
      StepBetaBeta:   product_shift = 5'd14;
      StepAlphaGamma: product_shift = 5'd12;
      StepBetaGamma:  product_shift = 5'd14;
      StepGammaGamma: product_shift = 5'd16;
      StepHorner4, StepHorner3, StepHorner2, StepHorner1: product_shift = 5'd5;
      default:        product_shift = 5'd0;
    endcase
  end

  assign total = addend + SUM_WIDTH'(product >>> product_shift);

  // Normalisation test
  // Shift the sums down together until each fits 29 bits, so that the
  // Horner values stay within 31 bits for every code.
  logic [3:0] sum_fits;
  logic       sums_fit;

  assign sum_fits[0] = (&sum_k1[SUM_WIDTH-1:28]) || !(|sum_k1[SUM_WIDTH-1:28]);
  assign sum_fits[1] = (&sum_k2[SUM_K2_WIDTH-1:28]) || !(|sum_k2[SUM_K2_WIDTH-1:28]);
  assign sum_fits[2] = (&sum_k3[SUM_K3_WIDTH-1:28]) || !(|sum_k3[SUM_K3_WIDTH-1:28]);
  assign sum_fits[3] = (&sum_k4[SUM_K4_WIDTH-1:28]) || !(|sum_k4[SUM_K4_WIDTH-1:28]);
  assign sums_fit = &sum_fits;

  // Search sequence
  logic [10:0] word_count;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      state <= Idle;
      word_count <= '0;
      horner_step <= '0;
      k_scan <= '0;
      best_k <= '0;
      best_power <= '0;
      k <= '0;
    end else if (k_force_en) begin
      // Follow the forced code and skip the search
      state <= Forced;
      k <= k_force;
    end else begin
      case (state)
        Idle: state <= Settle;

        // Skip the first words while the modulator and the chains settle
        Settle:
          if (decimate) begin
            if (word_count == 11'(SETTLE_WORDS)) begin
              state <= Accumulate;
              word_count <= '0;
            end else begin
              word_count <= word_count + 11'd1;
            end
          end

        // Count each word once its last product is in
        Accumulate:
          if (step == StepGammaGamma) begin
            if (word_count == 11'(SEARCH_WORDS - 1)) state <= Normalise;
            word_count <= word_count + 11'd1;
          end

        Normalise:
          if (sums_fit) begin
            state <= Scan;
            horner_step <= '0;
            k_scan <= -6'sd32;
          end

        // Evaluate P(k) - P(0) by Horner's rule in k / 32, four steps a code.
        // Keep the least power, and on a tie the code found first, scanning
        // upward from -32.
        Scan: begin
          horner_step <= horner_step + 2'd1;
          if (step == StepHorner1) begin
            if (k_scan == -6'sd32 || 32'(total) < best_power) begin
              best_power <= 32'(total);
              best_k <= k_scan;
            end
            if (k_scan == 6'sd31) state <= Finish;
            k_scan <= k_scan + 6'sd1;
          end
        end

        // Load the code at a word boundary so that dout resumes with a whole word
        Finish:
          if (decimate) begin
            state <= Done;
            k <= best_k;
          end

        default: ;
      endcase
    end
  end

  // Third differences of the words being decimated
  always_comb begin
    for (int chain = 0; chain < 3; chain++) begin
      first_difference[chain] = sinc5_next[chain] - sinc5_word[chain];
      third_difference[chain] = THIRD_WIDTH'(first_difference[chain])
                                - 2 * THIRD_WIDTH'(first_last[chain])
                                + THIRD_WIDTH'(first_before[chain]);
    end
  end

  // Search datapath
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      alpha <= '0;
      beta <= '0;
      gamma <= '0;
      for (int chain = 0; chain < 3; chain++) begin
        first_last[chain] <= '0;
        first_before[chain] <= '0;
      end
      sum_k1 <= '0;
      sum_k2 <= '0;
      sum_k3 <= '0;
      sum_k4 <= '0;
    end else begin
      // Take third differences of the words as they are decimated
      // Scale d3V by 1/4 here, since the other two take their 1/4 in the shifts.
      if (decimate) begin
        for (int chain = 0; chain < 3; chain++) begin
          first_last[chain] <= first_difference[chain];
          first_before[chain] <= first_last[chain];
        end
        alpha <= ALPHA_WIDTH'(third_difference[0]);
        beta <= BETA_WIDTH'(third_difference[1]);
        gamma <= V_WIDTH'(third_difference[2] >>> 2);
      end

      // Scale d3Y0 and d3U in place, then accumulate the products
      case (step)
        StepAlpha:      alpha <= ALPHA_WIDTH'(total);
        StepBeta:       beta <= BETA_WIDTH'(total);
        StepAlphaBeta:  sum_k1 <= total;
        StepBetaBeta:   sum_k2 <= SUM_K2_WIDTH'(total);
        StepAlphaGamma: sum_k2 <= SUM_K2_WIDTH'(total);
        StepBetaGamma:  sum_k3 <= SUM_K3_WIDTH'(total);
        StepGammaGamma: sum_k4 <= SUM_K4_WIDTH'(total);
        default: ;
      endcase

      if (state == Normalise && !sums_fit) begin
        sum_k1 <= sum_k1 >>> 1;
        sum_k2 <= sum_k2 >>> 1;
        sum_k3 <= sum_k3 >>> 1;
        sum_k4 <= sum_k4 >>> 1;
      end
    end
  end

  // Weighted sum of the sinc5 words and the Horner values
  // dout changes on the third edge after the decimation edge, with dout_valid.
  logic [2:0] words_filled;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      work <= '0;
      dout_word <= '0;
      dout_valid <= 1'b0;
      words_filled <= '0;
    end else begin
      dout_valid <= 1'b0;
      case (step)
        StepDoutY0, StepDoutU: work <= DOUT_WIDTH'(total);
        StepDoutV: begin
          dout_word <= DOUT_WIDTH'(total);
          dout_valid <= (words_filled == 3'(FILL_WORDS + 1)) && (state == Done || state == Forced);
        end
        StepHorner4, StepHorner3, StepHorner2: work <= DOUT_WIDTH'(total);
        default: ;
      endcase

      // Count the words decimated since the code in use was set
      if (decimate && words_filled != 3'(FILL_WORDS + 1)) words_filled <= words_filled + 3'd1;
      if (k_force_en && state != Forced) words_filled <= '0;
      else if (!k_force_en && state == Finish && decimate) words_filled <= 3'd1;
    end
  end

  assign dout = 51'(dout_word);

endmodule
