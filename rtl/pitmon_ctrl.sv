`timescale 1ns/1ps

// pitmon control logic: offset code register, load synchroniser, ready count
//
// load is asynchronous to clk. Two flops take it into the clock domain and a third keeps
// its last level, so each rising edge gives one load cycle: code is loaded, the count
// restarts and ready falls, also in the middle of a count and for an unchanged code.
// The load cycle comes at most four clk periods after load rises, so load is held high
// for at least 5 periods and low for at least 3, and code is held while load is high.
// rst_n clears at once and is released through two flops. A load that is high when
// reset ends counts as a rising edge.
module pitmon_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [3:0] code,
  output logic [3:0] offset_code,
  output logic       ready
);

  localparam logic [3:0] RESET_CODE = 4'b1000;
  localparam int SETTLE_CYCLES = 512;  // filter within 0.3 mV of a code step

  logic [1:0] reset_sync;
  logic       reset_n;
  logic [2:0] load_sync;
  logic       load_cycle;
  logic [8:0] count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) load_sync <= 3'b000;
    else          load_sync <= {load_sync[1:0], load};

  assign load_cycle = load_sync[1] && !load_sync[2];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)        offset_code <= RESET_CODE;
    else if (load_cycle) offset_code <= code;

  // ready rises on the 512th edge after reset or after the load cycle
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count <= '0;
      ready <= 1'b0;
    end else if (load_cycle) begin
      count <= '0;
      ready <= 1'b0;
    end else if (!ready) begin
      count <= count + 1'b1;
      ready <= count == 9'(SETTLE_CYCLES - 1);
    end

endmodule
