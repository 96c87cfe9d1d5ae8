`timescale 1ps/1fs
module pll_vmon
  import math_pkg::*;
(
  input logic ref_clk,
  input segment_t segment,
  output logic vhi,
  output logic vlo
);

  real vdd, r, c1, c2, v;

  initial begin
    vdd = fits_pkg::value("vdd_v");
    r = fits_pkg::value("filter_r_ohm");
    c1 = fits_pkg::value("filter_c1_f");
    c2 = fits_pkg::value("filter_c2_f");
    vhi = 0;
    vlo = 0;
  end

  always @(posedge ref_clk) begin
    v = node(segment, $realtime * 1e-12, 0, r, c1, c2);
    vhi <= #0.001 (v > 0.625 * vdd);
    vlo <= #0.001 (v < 0.375 * vdd);
  end

endmodule
