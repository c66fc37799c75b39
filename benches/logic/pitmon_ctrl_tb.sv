`timescale 1ns/1ps

module pitmon_ctrl_tb;

  localparam real PERIOD_NS = 3906.25;
  localparam longint PERIOD_PS = 3906250;
  localparam longint FIRST_EDGE_PS = PERIOD_PS / 2;
  localparam int SETTLE_CYCLES = 512;
  localparam logic [3:0] RESET_CODE = 4'b1000;
  localparam int LOADS_PER_TEMPERATURE = 100;
  localparam int TEMPERATURE_SETTLE_CYCLES = 4096;
  localparam real SETTLED_V = 0.3e-3;
  localparam int DEFAULT_SEED = 4021;
  localparam real TIME_LIMIT_NS = 10.0e9;

  logic clk = 1'b0;
  logic rst_n;
  logic load = 1'b0;
  logic [3:0] code = RESET_CODE;
  logic [3:0] offset_code;
  logic ready;
  real temperature_c = 27.0;
  real out;
  real temperatures_c [3] = '{27.0, -40.0, 125.0};

  pitmon_ctrl ctrl (
    .clk(clk),
    .rst_n(rst_n),
    .load(load),
    .code(code),
    .offset_code(offset_code),
    .ready(ready)
  );

  pitmon_channel channel (
    .clk(clk),
    .code(offset_code),
    .temperature_c(temperature_c),
    .out(out)
  );

  initial forever #(PERIOD_NS / 2.0) clk = ~clk;

  // random numbers
  int seed = DEFAULT_SEED;

  function automatic longint random_below(input longint limit);
    longint unsigned value;
    value = {$urandom(seed), $urandom(seed)};
    return longint'(value % longint'(limit));
  endfunction

  function automatic longint periods_ps(input int low, input int high);
    return low * PERIOD_PS + random_below((high - low) * PERIOD_PS + 1);
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // reference state
  int edge_count = 0;
  real edge_time_ns = -1.0;
  int released = 0;
  int restart_edge = 0;
  string restart_name = "reset";
  bit load_pending = 0;
  int load_edge;
  logic [3:0] load_code;
  logic [3:0] expected_code = RESET_CODE;
  logic expected_ready = 1'b0;
  bit checking = 0;
  bit code_reported, ready_reported, glitch_reported;
  real load_rise_ns = -1.0e12;
  real load_fall_ns = -1.0e12;

  // tallies
  int failures = 0;
  int loads = 0;
  int unchanged_loads = 0;
  int loads_in_count = 0;
  int held_loads = 0;
  int resets = 0;
  int handshakes = 0;
  real worst_error_v = 0.0;

  function automatic string position();
    if (released < 2) return $sformatf("edge %0d, in reset", edge_count);
    return $sformatf("edge %0d, %0d after the %s", edge_count, edge_count - restart_edge, restart_name);
  endfunction

  task automatic fail(input string message);
    failures++;
    $display("fail: %s (%s, %.3f us)", message, position(), $realtime / 1000.0);
  endtask

  // A lasting fault is reported once for each output between two restarts, so that
  // it gives a line a load rather than a line an edge.
  task automatic restart(input string name);
    restart_edge = edge_count;
    restart_name = name;
    code_reported = 0;
    ready_reported = 0;
    glitch_reported = 0;
  endtask

  task automatic compare();
    if (offset_code !== expected_code && !code_reported) begin
      code_reported = 1;
      fail($sformatf("offset_code %b, expected %b", offset_code, expected_code));
    end
    if (ready !== expected_ready && !ready_reported) begin
      ready_reported = 1;
      fail($sformatf("ready %b, expected %b", ready, expected_ready));
    end
  endtask

  task automatic schedule_load(input int at_edge);
    load_pending = 1;
    load_edge = at_edge;
    load_code = code;
  endtask

  always @(posedge clk) begin : reference
    logic was_ready;
    edge_count++;
    edge_time_ns = $realtime;
    was_ready = expected_ready;

    if (rst_n !== 1'b1) begin
      released = 0;
    end else if (released < 2) begin
      released++;
      if (released == 2) begin
        restart("reset release");

        // a LOAD held high through the reset counts as a rising edge
        if (load) schedule_load(edge_count + 3);
      end
    end else if (load_pending && edge_count == load_edge) begin
      load_pending = 0;
      loads++;
      if (load_code == expected_code) unchanged_loads++;
      if (!expected_ready) loads_in_count++;
      expected_code = load_code;
      restart($sformatf("load %0d (code %0d)", loads, load_code));
    end

    expected_ready = released == 2 && edge_count - restart_edge >= SETTLE_CYCLES;
    if (expected_ready && !was_ready && load) held_loads++;

    #1 if (checking) compare();
  end

  always @(negedge rst_n) begin
    checking = 1;
    resets++;
    released = 0;
    load_pending = 0;
    expected_code = RESET_CODE;
    expected_ready = 1'b0;
    restart("reset");
    #1 compare();
  end

  always @(offset_code, ready)
    if (checking && rst_n === 1'b1 && $realtime != edge_time_ns && !glitch_reported) begin
      glitch_reported = 1;
      fail($sformatf("offset_code %b and ready %b changed between clk edges", offset_code, ready));
    end

  // pin rules of the stimulus
  always @(posedge load) begin
    if ($realtime - load_fall_ns < 3.0 * PERIOD_NS) fail("stimulus: LOAD low for less than 3 periods");
    load_rise_ns = $realtime;

    // two synchroniser flops and the edge flop, so the load takes the third edge
    if (released == 2) schedule_load(edge_count + 3);
  end

  always @(negedge load) begin
    if ($realtime - load_rise_ns < 5.0 * PERIOD_NS) fail("stimulus: LOAD high for less than 5 periods");
    load_fall_ns = $realtime;
  end

  always @(code) if (load === 1'b1) fail("stimulus: CODE changed while LOAD was high");

  // OUT as the firmware reads it, half a period after ready rises
  always begin : handshake
    logic [3:0] settled_code;
    real error_v;
    @(posedge ready);
    if (ready === 1'b1 && rst_n === 1'b1) begin
      settled_code = expected_code;
      @(negedge clk);
      error_v = out - channel.limited(channel.settled_out(temperature_c, settled_code));
      handshakes++;
      if (magnitude(error_v) > worst_error_v) worst_error_v = magnitude(error_v);
      if (magnitude(error_v) > SETTLED_V)
        fail($sformatf("OUT %.3f mV from the settled level of code %0d after ready rose", error_v * 1e3,
                       settled_code));
    end
  end

  // stimulus
  logic [3:0] loaded_code = RESET_CODE;

  function automatic longint now_ps();
    return longint'($realtime * 1000.0);
  endfunction

  // A pin never changes on a rising clk edge, where the simulator's event order would
  // decide what the flops take.
  task automatic wait_ps(input longint ps);
    longint at;
    at = now_ps() + ps;
    if ((at - FIRST_EDGE_PS) % PERIOD_PS == 0) at++;
    #((at - now_ps()) / 1000.0);
  endtask

  task automatic wait_ready();
    int waited;
    waited = 0;
    while (ready !== 1'b1 && waited < 2 * SETTLE_CYCLES) begin
      @(posedge clk);
      waited++;
    end
    wait_ps(random_below(PERIOD_PS));
  endtask

  // a quarter unchanged, an eighth across the whole range
  function automatic logic [3:0] next_code();
    case (random_below(8))
      0, 1: return loaded_code;
      2: return loaded_code[3] ? 4'd0 : 4'd15;
      default: return 4'(random_below(16));
    endcase
  endfunction

  task automatic pulse_load(input logic [3:0] next);
    load = 1'b1;
    loaded_code = next;
    case (random_below(8))
      0: wait_ps(periods_ps(5, 700));  // often held past READY
      1: wait_ps(periods_ps(5, 6));
      default: wait_ps(periods_ps(5, 12));
    endcase
    load = 1'b0;
  endtask

  task automatic trial(input bit after_reset);
    logic [3:0] next;
    longint low_ps, split_ps;

    next = next_code();
    wait_ps(random_below(PERIOD_PS));
    code = 4'(random_below(16));

    if (after_reset) begin
      low_ps = 1 + periods_ps(0, 6);
    end else begin
      case (random_below(8))
        // as the firmware does, after READY
        0, 1, 2: begin
          wait_ps(periods_ps(3, 4));
          wait_ready();
          low_ps = periods_ps(0, 20);
        end
        3, 4, 5: low_ps = periods_ps(3, 600);  // often during a count
        6: low_ps = periods_ps(3, 4);
        default: low_ps = periods_ps(3, 1200);
      endcase
    end

    // CODE settles at least 1 ps before LOAD rises
    split_ps = random_below(low_ps);
    wait_ps(split_ps);
    code = next;
    wait_ps(low_ps - split_ps);
    pulse_load(next);
  endtask

  // LOAD is low for at least 3 periods before the reset, and a LOAD held through the
  // reset stays high for 6 periods after it so that the synchroniser sees it.
  task automatic pulse_reset(input bit with_load);
    wait_ps(periods_ps(3, 4));
    rst_n = 1'b0;
    loaded_code = RESET_CODE;
    wait_ps(random_below(PERIOD_PS));
    if (with_load) begin
      code = next_code();
      wait_ps(1 + random_below(PERIOD_PS));
      load = 1'b1;
      loaded_code = code;
    end
    wait_ps(periods_ps(1, 8));
    rst_n = 1'b1;
    if (with_load) begin
      wait_ps(periods_ps(6, 12));
      load = 1'b0;
    end
  endtask

  task automatic session(input bit load_in_reset);
    pulse_reset(load_in_reset);
    if (!load_in_reset) trial(1);
    repeat (LOADS_PER_TEMPERATURE - 1) begin
      if (random_below(32) == 0) begin
        pulse_reset(0);
        trial(1);
      end else begin
        trial(0);
      end
    end
  endtask

  initial begin : watchdog
    #(TIME_LIMIT_NS);
    $fatal(1, "pitmon_ctrl_tb: no result after %.0f ms", TIME_LIMIT_NS / 1.0e6);
  end

  initial begin : run
    string parameters;
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "pitmon_ctrl_tb: +parameters=FILE is required");
    void'($value$plusargs("seed=%d", seed));
    $display("logic: seed %0d", seed);

    channel.load(parameters);
    if (channel.clock_hz != 1.0e9 / PERIOD_NS)
      $fatal(1, "pitmon_ctrl_tb: the parameters give clock_hz %g, the bench runs at %g", channel.clock_hz,
             1.0e9 / PERIOD_NS);

    // power-up reset before the first edge, so the channel never sees an unknown code
    wait_ps(1 + random_below(FIRST_EDGE_PS - 1));
    rst_n = 1'b0;

    // The die temperature changes only once READY is up and OUT has settled, since
    // OUT is judged against its settled level at every READY.
    foreach (temperatures_c[i]) begin
      if (i > 0) begin
        wait_ready();
        @(negedge clk);
        temperature_c = temperatures_c[i];
        repeat (TEMPERATURE_SETTLE_CYCLES) @(posedge clk);
      end
      session(i == 1);
    end
    wait_ready();
    repeat (2) @(posedge clk);

    $display("logic: %0d loads, %0d of an unchanged code, %0d during a count, %0d with LOAD high at READY",
             loads, unchanged_loads, loads_in_count, held_loads);
    $display("logic: %0d resets, %0d READY rises read, OUT at most %.4f mV from its settled level",
             resets, handshakes, worst_error_v * 1e3);
    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
