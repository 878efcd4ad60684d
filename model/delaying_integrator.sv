// Delaying integrator

`timescale 1ns / 1ps

module delaying_integrator
  import cascade_model_pkg::*;
#(
    parameter real INPUT_GAIN = 0.25,
    parameter real FIRST_DAC_GAIN = 0.25,
    parameter real SECOND_DAC_GAIN = 0.0
) (
    input  logic                 clk,
    input  integrator_settings_t settings,
    input  real                  reference,
    input  real                  signal,
    input  logic                 first_bit,
    input  logic                 second_bit,
    input  real                  noise,
    input  logic                 load,
    input  real                  load_level,
    output real                  level
);

  // Levels are fractions of the reference Vr (volts differential). An ideal
  // integrator then rounds exactly as the ideal difference equation in units
  // of Vr does, which keeps long records bit-exact against it.
  real state;
  real volts, gain_db, gain, leak;
  real first_dac, second_dac;
  real step, step_volts, transfer_error, cycle_error;
  real fit_limit, fit_volts, fit_step_volts;
  real offset_term, noise_term;

  // Margin beyond the swing within which the cycle fit kept its cycles
  localparam real FIT_MARGIN_V = 0.05;

  // Limit a value to -limit to +limit
  function automatic real bounded(input real value, input real limit);
    if (value > limit) return limit;
    if (value < -limit) return -limit;
    return value;
  endfunction

  initial state = 0.0;

  assign level = state;

  // Interpolate the OTA gain over the swing
  always_comb begin
    volts = state * reference;
    if (volts <= -settings.swing_v) gain_db = settings.gain_neg_db;
    else if (volts >= settings.swing_v) gain_db = settings.gain_pos_db;
    else if (volts < 0.0)
      gain_db = settings.gain_mid_db
                + (settings.gain_neg_db - settings.gain_mid_db) * (-volts / settings.swing_v);
    else
      gain_db = settings.gain_mid_db
                + (settings.gain_pos_db - settings.gain_mid_db) * (volts / settings.swing_v);
  end

  // Derive the leak from the gain
  always_comb begin
    gain = 10.0 ** (gain_db / 20.0);
    if (gain_db >= IDEAL_GAIN_DB) leak = 1.0;
    else
      leak = (1.0 + (1.0 + settings.parasitic_ratio) / gain)
             / (1.0 + (1.0 + settings.sum_ratio + settings.parasitic_ratio) / gain);
  end

  // Form the charge step and its transfer error
  assign first_dac = first_bit ? FIRST_DAC_GAIN : -FIRST_DAC_GAIN;
  assign second_dac = second_bit ? SECOND_DAC_GAIN : -SECOND_DAC_GAIN;
  assign step = INPUT_GAIN * signal - first_dac - second_dac;
  assign step_volts = step * reference;
  // Hold the fitted terms at their values at the edge of the cycles they were
  // fitted on, so that a saturated state never extrapolates the fit
  assign fit_limit = settings.swing_v + FIT_MARGIN_V;
  assign fit_volts = bounded(volts, fit_limit);
  assign fit_step_volts = bounded(step_volts, fit_limit);
  assign transfer_error = step * (settings.transfer_1 - 1.0 + settings.transfer_2 * fit_step_volts
                                  + settings.transfer_3 * fit_step_volts * fit_step_volts);

  // Add the fitted cycle terms: a constant, the start level and its product with the step
  assign cycle_error = (settings.transfer_0 + settings.level_1 * fit_volts
                        + settings.level_2 * fit_volts * fit_volts
                        + settings.level_step * fit_volts * fit_step_volts) / reference;

  // Refer the OTA offset and noise to the output
  assign offset_term = settings.sum_ratio * settings.offset_v / reference;
  assign noise_term = settings.sum_ratio * settings.noise_v * noise / reference;

  // Update v = a(v) v + s (t1 + t2 s + t3 s^2) + t0 + l1 v + l2 v^2 + ls v s + offset + noise,
  // with v and s inside the polynomial terms held within the fitted range
  // The step goes in term by term and its errors after it, so that ideal
  // settings add only exact zeros to the ideal equation.
  always @(posedge clk) begin
    if (load) state <= load_level;
    else
      state <= leak * state + INPUT_GAIN * signal - first_dac - second_dac + transfer_error
               + cycle_error + offset_term + noise_term;
  end

endmodule
