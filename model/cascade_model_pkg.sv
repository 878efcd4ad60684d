// Cascade model types and helpers

`timescale 1ns / 1ps

package cascade_model_pkg;

  typedef struct {
    real sum_ratio;
    real parasitic_ratio;
    real gain_mid_db;
    real gain_neg_db;
    real gain_pos_db;
    real swing_v;
    real transfer_0;
    real transfer_1;
    real transfer_2;
    real transfer_3;
    real level_1;
    real level_2;
    real level_step;
    real offset_v;
    real noise_v;
  } integrator_settings_t;

  // Gains from 200 dB up count as an ideal OTA
  localparam real IDEAL_GAIN_DB = 200.0;

  // Seed mixing
  function automatic logic [63:0] splitmix64(input logic [63:0] value);
    logic [63:0] mixed;
    mixed = value + 64'h9E3779B97F4A7C15;
    mixed = (mixed ^ (mixed >> 30)) * 64'hBF58476D1CE4E5B9;
    mixed = (mixed ^ (mixed >> 27)) * 64'h94D049BB133111EB;
    return mixed ^ (mixed >> 31);
  endfunction

  function automatic logic [63:0] noise_stream_seed(input longint seed, input int stream);
    logic [63:0] state;
    state = splitmix64(splitmix64(64'(seed)) + 64'(stream));
    return (state == '0) ? 64'h2545F4914F6CDD1D : state;
  endfunction

  // Advance a xorshift64* generator
  function automatic logic [63:0] xorshift(input logic [63:0] state);
    logic [63:0] next;
    next = state ^ (state >> 12);
    next = next ^ (next << 25);
    return next ^ (next >> 27);
  endfunction

  // Map a generator state to a uniform draw in (0, 1)
  function automatic real uniform(input logic [63:0] state);
    logic [63:0] product;
    product = state * 64'h2545F4914F6CDD1D;
    return (real'(product >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  // Turn two uniform draws into a unit Gaussian, cosine branch only
  function automatic real box_muller(input real first, input real second);
    return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
  endfunction

  // Text parsing
  function automatic bit is_space(input byte character);
    return character == " " || character == "\t" || character == "\n" || character == "\r";
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  // Split a line into words, dropping a '#' comment
  function automatic void split_words(input string line, ref string words[$]);
    string word;
    words.delete();
    word = "";
    for (int i = 0; i < line.len(); i++) begin
      if (line[i] == "#") break;
      if (is_space(line[i])) begin
        if (word.len() > 0) words.push_back(word);
        word = "";
      end else begin
        word = {word, string'(line[i])};
      end
    end
    if (word.len() > 0) words.push_back(word);
  endfunction

  // Accept only a plain decimal number such as -1.5e-3
  function automatic bit is_number(input string text);
    int i;
    int digits;
    i = 0;
    digits = 0;
    if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_integer(input string text);
    int start;
    start = (text.len() > 0 && text[0] == "-") ? 1 : 0;
    if (text.len() == start) return 1'b0;
    for (int i = start; i < text.len(); i++) if (!is_digit(text[i])) return 1'b0;
    return 1'b1;
  endfunction

endpackage
