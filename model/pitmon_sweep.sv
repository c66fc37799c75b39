`timescale 1ns/1ps

module pitmon_sweep;

  localparam int LOW_C = -40;
  localparam int HIGH_C = 125;
  localparam real TRIM_C = 25.0;
  localparam real NOMINAL_LOW_V = 0.330;
  localparam real NOMINAL_SLOPE_V_PER_C = 6.55e-3;
  localparam int SETTLE_PERIODS_MIN = 1024;
  localparam int SETTLE_PERIODS_MAX = 1000000;
  localparam real SETTLE_FRACTION = 1e-12;

  logic clk = 0;
  logic [3:0] code = 4'd8;
  real temperature_c = 27.0;
  real out;
  real half_period_ns = 0.0;
  int settle_periods;

  real sweep_out [LOW_C:HIGH_C];

  pitmon_channel channel (
    .clk(clk),
    .code(code),
    .temperature_c(temperature_c),
    .out(out)
  );

  initial begin : clock
    wait (half_period_ns > 0.0);
    forever #(half_period_ns) clk = ~clk;
  end

  function automatic real reading(real v);
    return LOW_C + (v - NOMINAL_LOW_V) / NOMINAL_SLOPE_V_PER_C;
  endfunction

  function automatic real magnitude(real v);
    return v < 0.0 ? -v : v;
  endfunction

  // Inputs change on a falling edge and OUT is taken on one, away from the filter's sampling edge.
  task automatic settle_at(input real t, input logic [3:0] offset_code, output real v);
    temperature_c = t;
    code = offset_code;
    repeat (settle_periods) @(posedge clk);
    @(negedge clk);
    v = out;
  endtask

  task automatic run_sweep(input logic [3:0] offset_code, output real worst_c);
    real v;
    worst_c = 0.0;
    for (int t = LOW_C; t <= HIGH_C; t++) begin
      settle_at(t, offset_code, v);
      sweep_out[t] = v;
      if (magnitude(reading(v) - t) > worst_c) worst_c = magnitude(reading(v) - t);
    end
  endtask

  function automatic int open_output(string path);
    int file;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "pitmon_sweep: cannot write '%s'", path);
    return file;
  endfunction

  task automatic write_sweep(input int file);
    $fdisplay(file, "# temperature_c out_v");
    for (int t = LOW_C; t <= HIGH_C; t++) $fdisplay(file, "%0d %.15g", t, sweep_out[t]);
  endtask

  task automatic sweep(input string path, input logic [3:0] offset_code);
    int file;
    real worst_c;
    file = open_output(path);
    run_sweep(offset_code, worst_c);
    write_sweep(file);
    $fclose(file);
  endtask

  // one-point trim at 25 C
  task automatic trim(input string path);
    int file;
    int best;
    real v, error_c, best_error_c, error_25c, worst_c;

    file = open_output(path);
    best = 0;
    best_error_c = 0.0;
    for (int candidate = 0; candidate < 16; candidate++) begin
      settle_at(TRIM_C, candidate, v);
      error_c = magnitude(reading(v) - TRIM_C);
      if (candidate == 0 || error_c < best_error_c) begin
        best = candidate;
        best_error_c = error_c;
      end
    end

    settle_at(TRIM_C, best, v);
    error_25c = reading(v) - TRIM_C;
    run_sweep(best, worst_c);

    $fdisplay(file, "code %0d", best);
    $fdisplay(file, "error_25c %.15g", error_25c);
    $fdisplay(file, "abs_error_c %.15g", worst_c);
    write_sweep(file);
    $fclose(file);
  endtask

  function automatic bit is_code(string text);
    if (text.len() == 0 || text.len() > 2) return 0;
    for (int i = 0; i < text.len(); i++) if (text[i] < "0" || text[i] > "9") return 0;
    return text.atoi() <= 15;
  endfunction

  initial begin : run
    string parameters, sweep_path, trim_path, code_text;
    bit has_sweep, has_trim, has_code;
    real radius_periods;

    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "pitmon_sweep: +parameters=FILE is required");
    has_sweep = $value$plusargs("sweep=%s", sweep_path);
    has_trim = $value$plusargs("trim=%s", trim_path);
    has_code = $value$plusargs("code=%s", code_text);
    if (!has_sweep && !has_trim) $fatal(1, "pitmon_sweep: give +sweep=FILE or +trim=FILE");
    if (has_code && !has_sweep) $fatal(1, "pitmon_sweep: +code=N applies to +sweep only");
    if (has_code && !is_code(code_text)) $fatal(1, "pitmon_sweep: +code=%s is not a code from 0 to 15", code_text);

    channel.load(parameters);

    // clock until the slower pole has decayed to SETTLE_FRACTION of a step
    radius_periods = $ceil($ln(SETTLE_FRACTION) / $ln(channel.pole_radius));
    if (radius_periods > SETTLE_PERIODS_MAX)
      $fatal(1, "pitmon_sweep: the filter needs %.3g periods to settle", radius_periods);
    settle_periods = radius_periods > SETTLE_PERIODS_MIN ? $rtoi(radius_periods) : SETTLE_PERIODS_MIN;
    half_period_ns = 0.5e9 / channel.clock_hz;

    if (has_sweep) sweep(sweep_path, has_code ? code_text.atoi() : 8);
    if (has_trim) trim(trim_path);
    $finish;
  end

endmodule
