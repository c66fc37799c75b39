`timescale 1ns/1ps

module pitmon_ctrl_reset;

  localparam real PERIOD_NS = 3906.25;
  localparam int SETTLE_CYCLES = 512;
  localparam logic [3:0] RESET_CODE = 4'b1000;

  logic clk;
  logic rst_n;
  logic load;
  logic [3:0] code;
  logic [3:0] offset_code;
  logic ready;

  int instants = 0;
  int unknown_outputs = 0;
  int failures = 0;

  pitmon_ctrl ctrl (
    .clk(clk),
    .rst_n(rst_n),
    .load(load),
    .code(code),
    .offset_code(offset_code),
    .ready(ready)
  );

  task automatic fail(input string message);
    failures++;
    $display("fail: %s", message);
  endtask

  task automatic sample(input string instant, input logic [3:0] expected_code, input logic expected_ready);
    logic [4:0] outputs;
    int unknown;
    outputs = {offset_code, ready};
    instants++;
    unknown = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) unknown++;
    unknown_outputs += unknown;
    if (unknown > 0)
      $display("unknown: offset_code %b, ready %b, %s", offset_code, ready, instant);
    else if (outputs !== {expected_code, expected_ready})
      fail($sformatf("offset_code %b, ready %b, expected %b and %b, %s", offset_code, ready, expected_code,
                     expected_ready, instant));
  endtask

  // the clock is driven by hand, so it can stop or stay unknown
  task automatic rising_edge();
    #(PERIOD_NS / 2.0) clk = 1'b1;
  endtask

  task automatic falling_edge();
    #(PERIOD_NS / 2.0) clk = 1'b0;
  endtask

  task automatic cycles(input int count);
    repeat (count) begin
      rising_edge();
      falling_edge();
    end
  endtask

  task automatic hold_reset(input string inputs, input logic load_level, input logic [3:0] code_level);
    load = load_level;
    code = code_level;
    for (int edge_number = 1; edge_number <= 4; edge_number++) begin
      rising_edge();
      #10 sample($sformatf("in reset, %s, rising edge %0d", inputs, edge_number), RESET_CODE, 1'b0);
      falling_edge();
      #10 sample($sformatf("in reset, %s, falling edge %0d", inputs, edge_number), RESET_CODE, 1'b0);
    end
  endtask

  // The first rising edge after rst_n rises and the second, which ends the reset, are
  // counted from 1, so a load held through the reset lands on edge 5.
  task automatic release_reset(input string inputs, input int edges, input int load_edge,
                               input logic [3:0] loaded_code);
    #(PERIOD_NS / 4.0) rst_n = 1'b1;
    #10 sample($sformatf("rst_n released, %s", inputs), RESET_CODE, 1'b0);
    for (int edge_number = 1; edge_number <= edges; edge_number++) begin
      rising_edge();
      #10 sample($sformatf("edge %0d after the release, %s", edge_number, inputs),
                 edge_number >= load_edge ? loaded_code : RESET_CODE, 1'b0);
      falling_edge();
    end
  endtask

  initial begin : run
    // power-up, every input unknown
    #1 rst_n = 1'b0;
    #10 sample("power-up, clk, load and code at x", RESET_CODE, 1'b0);

    clk = 1'b0;
    hold_reset("load and code at x", 1'bx, 4'bxxxx);
    hold_reset("load and code at 0", 1'b0, 4'b0000);
    hold_reset("load and code at 1", 1'b1, 4'b1111);

    // release with LOAD low and CODE unknown, which the pin rules allow
    load = 1'b0;
    code = 4'bxxxx;
    release_reset("load low, code at x", 16, 0, RESET_CODE);

    // a load of 0101, run until READY, then an asynchronous clear between edges
    code = 4'b0101;
    #(PERIOD_NS / 8.0) load = 1'b1;
    cycles(6);
    load = 1'b0;
    code = 4'bxxxx;
    cycles(SETTLE_CYCLES);
    #10 sample("ready after a load of 0101", 4'b0101, 1'b1);
    #(PERIOD_NS / 8.0) rst_n = 1'b0;
    #1 sample("1 ns after rst_n falls between edges", RESET_CODE, 1'b0);
    #(10.0 * PERIOD_NS) sample("in reset, clock stopped low for 10 periods", RESET_CODE, 1'b0);

    // a load of 0110, then a clear with the clock stopped high
    release_reset("load low, code at x", 2, 0, RESET_CODE);
    code = 4'b0110;
    #(PERIOD_NS / 8.0) load = 1'b1;
    cycles(6);
    load = 1'b0;
    #10 sample("after a load of 0110", 4'b0110, 1'b0);
    rising_edge();
    #(PERIOD_NS / 8.0) rst_n = 1'b0;
    #1 sample("1 ns after rst_n falls, clock high", RESET_CODE, 1'b0);
    #(10.0 * PERIOD_NS) sample("in reset, clock stopped high for 10 periods", RESET_CODE, 1'b0);
    falling_edge();

    // LOAD rises in reset and is held: it counts as a rising edge once the reset ends
    code = 4'b0011;
    #(PERIOD_NS / 8.0) load = 1'b1;
    cycles(2);
    #10 sample("in reset, load high, code 0011", RESET_CODE, 1'b0);
    release_reset("load high, code 0011", 8, 5, 4'b0011);
    load = 1'b0;

    $display("logic: %0d instants sampled, 5 output bits each", instants);
    $display("logic.unknown_outputs = %0d", unknown_outputs);
    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
