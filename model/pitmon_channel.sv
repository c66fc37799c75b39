`timescale 1ns/1ps

module pitmon_channel (
  input  logic       clk,
  input  logic [3:0] code,
  input  real        temperature_c,
  output real        out
);

  // sensor core, dV = ptat_0 + ptat_1 T + ptat_2 T^2
  real ptat_0, ptat_1, ptat_2;

  // amplifier
  real amplifier_gain, amplifier_offset_v, code_step_v;

  // filter and output stage
  real filter_gain_0, filter_gain_1, filter_gain_2;
  real filter_offset_0, filter_offset_1, filter_offset_2;
  real filter_f0_hz, filter_q, clock_hz;
  real out_min_v, out_max_v;

  string names [0:16] = '{
    "ptat_0", "ptat_1", "ptat_2",
    "amplifier_gain", "amplifier_offset_v", "code_step_v",
    "filter_gain_0", "filter_gain_1", "filter_gain_2",
    "filter_offset_0", "filter_offset_1", "filter_offset_2",
    "filter_f0_hz", "filter_q", "clock_hz",
    "out_min_v", "out_max_v"
  };
  real values [0:16];
  bit seen [0:16];

  // biquad poles and state
  real pole_sum, pole_product, pole_radius;
  real target, previous_1, previous_2;
  bit loaded = 0;
  bit unknown_code_reported = 0;

  initial out = 0.0;

  function automatic real delta_v(real t);
    return ptat_0 + ptat_1 * t + ptat_2 * t * t;
  endfunction

  function automatic real ina_out(real t, logic [3:0] offset_code);
    return amplifier_gain * delta_v(t) + amplifier_offset_v + code_step_v * (real'(offset_code) - 8.0);
  endfunction

  function automatic real filter_gain(real t);
    return filter_gain_0 + filter_gain_1 * t + filter_gain_2 * t * t;
  endfunction

  function automatic real filter_offset(real t);
    return filter_offset_0 + filter_offset_1 * t + filter_offset_2 * t * t;
  endfunction

  function automatic real settled_out(real t, logic [3:0] offset_code);
    return filter_offset(t) + filter_gain(t) * ina_out(t, offset_code);
  endfunction

  function automatic real limited(real v);
    if (v < out_min_v) return out_min_v;
    if (v > out_max_v) return out_max_v;
    return v;
  endfunction

  // settled level of the present input
  always @(temperature_c, code) target = settled_out(temperature_c, code);

  // one sample a rising edge
  // The recursion runs on the distance from the settled level, so a settled filter holds
  // that level to the last bit. The state is left unclipped and only the output is limited.
  always @(posedge clk) begin : sample
    real updated;
    if (loaded) begin
      if ($isunknown(code)) begin
        if (!unknown_code_reported) $warning("pitmon_channel: code is %b, the filter holds its state", code);
        unknown_code_reported = 1;
      end else begin
        updated = target + pole_sum * (previous_1 - target) - pole_product * (previous_2 - target);
        previous_2 = previous_1;
        previous_1 = updated;
        out = limited(updated);
      end
    end
  end

  // parameter file
`include "parameter_file.svh"

  task automatic load(input string filename);
    real w0, sigma, spread, period;

    read_parameters(filename, "pitmon_channel");

    ptat_0 = value_of("ptat_0");
    ptat_1 = value_of("ptat_1");
    ptat_2 = value_of("ptat_2");
    amplifier_gain = value_of("amplifier_gain");
    amplifier_offset_v = value_of("amplifier_offset_v");
    code_step_v = value_of("code_step_v");
    filter_gain_0 = value_of("filter_gain_0");
    filter_gain_1 = value_of("filter_gain_1");
    filter_gain_2 = value_of("filter_gain_2");
    filter_offset_0 = value_of("filter_offset_0");
    filter_offset_1 = value_of("filter_offset_1");
    filter_offset_2 = value_of("filter_offset_2");
    filter_f0_hz = value_of("filter_f0_hz");
    filter_q = value_of("filter_q");
    clock_hz = value_of("clock_hz");
    out_min_v = value_of("out_min_v");
    out_max_v = value_of("out_max_v");

    if (clock_hz <= 0.0) $fatal(1, "%s: clock_hz must be positive", filename);
    if (filter_f0_hz <= 0.0 || filter_f0_hz >= clock_hz / 2.0)
      $fatal(1, "%s: filter_f0_hz must lie between 0 and clock_hz / 2", filename);
    if (filter_q <= 0.0) $fatal(1, "%s: filter_q must be positive", filename);
    if (out_min_v >= out_max_v) $fatal(1, "%s: out_min_v must lie below out_max_v", filename);

    // matched z-transform of s = -w0/(2Q) +- j w0 sqrt(1 - 1/(4Q^2))
    w0 = 2.0 * 3.14159265358979323846 * filter_f0_hz;
    sigma = w0 / (2.0 * filter_q);
    period = 1.0 / clock_hz;
    pole_product = $exp(-2.0 * sigma * period);
    if (filter_q > 0.5) begin
      spread = w0 * $sqrt(1.0 - 1.0 / (4.0 * filter_q * filter_q));
      pole_sum = 2.0 * $exp(-sigma * period) * $cos(spread * period);
      pole_radius = $exp(-sigma * period);
    end else begin
      // below Q 0.5 the pair is real, and the slower pole sets the settling
      spread = w0 * $sqrt(1.0 / (4.0 * filter_q * filter_q) - 1.0);
      pole_sum = $exp((-sigma + spread) * period) + $exp((-sigma - spread) * period);
      pole_radius = $exp((-sigma + spread) * period);
    end
    target = settled_out(temperature_c, code);
    loaded = 1;
  endtask

endmodule
