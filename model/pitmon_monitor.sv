`timescale 1ns/1ps

module pitmon_monitor (
  input  logic pen,
  input  logic psel,
  input  real  temperature_c,
  input  real  n_process,
  input  real  p_process,
  output real  pmon
);

  localparam real REFERENCE_C = 27.0;

  // steps to the slow corner and typical lines
  real sn, sp;
  real vn0, vn_slope, vp0, vp_slope;

  string names [0:5] = '{"sn", "sp", "vn0", "vn_slope", "vp0", "vp_slope"};
  real values [0:5];
  bit seen [0:5];

  bit loaded = 0;
  bit unknown_select_reported = 0;

  initial pmon = 0.0;

  function automatic real typical(bit p_side, real t);
    return p_side ? vp0 + vp_slope * (t - REFERENCE_C) : vn0 + vn_slope * (t - REFERENCE_C);
  endfunction

  function automatic real slow_step(bit p_side);
    return p_side ? sp : sn;
  endfunction

  task automatic update;
    if (!loaded || pen === 1'b0) begin
      pmon = 0.0;
      return;
    end

    // icarus 13 can give 1 for $isunknown of a concatenation of known bits, so each is tested alone
    if ($isunknown(pen) || $isunknown(psel)) begin
      if (!unknown_select_reported) $warning("pitmon_monitor: pen is %b and psel %b, pmon is held at 0 V", pen, psel);
      unknown_select_reported = 1;
      pmon = 0.0;
    end else begin
      pmon = typical(psel, temperature_c) - (psel ? p_process : n_process) * slow_step(psel);
    end
  endtask

  always @(pen, psel, temperature_c, n_process, p_process) update();

  // an index of exactly -0.5 or +0.5 decodes typical
  task automatic decode(input real reading, input real t, input bit p_side, output real index, output int corner);
    index = (typical(p_side, t) - reading) / slow_step(p_side);
    if (index < -0.5) corner = -1;
    else if (index > 0.5) corner = 1;
    else corner = 0;
  endtask

  // parameter file
`include "parameter_file.svh"

  task automatic load(input string filename);
    read_parameters(filename, "pitmon_monitor");

    sn = value_of("sn");
    sp = value_of("sp");
    vn0 = value_of("vn0");
    vn_slope = value_of("vn_slope");
    vp0 = value_of("vp0");
    vp_slope = value_of("vp_slope");

    if (sn <= 0.0 || sp <= 0.0) $fatal(1, "%s: sn and sp must be positive", filename);
    loaded = 1;
    update();
  endtask

endmodule
