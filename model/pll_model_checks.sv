`timescale 1ps/1fs
module pll_model_checks
  import math_pkg::*;
#(
  parameter real OVERLAP_MARGIN_S = 50e-12,
  parameter int QUIET_CYCLES = 16
) (
  input logic ref_clk,
  input logic run,
  input logic cp_en,
  input logic up,
  input logic dn,
  input logic late,
  input logic locked,
  input logic [1:0] sel,
  input bit clamped,
  input segment_t segment
);

  integer count = 0;
  integer quiet = 0;
  real window_low, window_high, overlap_limit, r, c1, c2, v;
  real overlap_start;
  bit overlap = 0;
  bit overlap_reported = 0;
  bit tristate_reported = 0;
  bit ratio_reported = 0;
  bit window_reported = 0;

  initial begin
    window_low = fits_pkg::value("window_low_v");
    window_high = fits_pkg::value("window_high_v");
    overlap_limit = (fits_pkg::value("pfd_reset_s") + OVERLAP_MARGIN_S) * 1e12;
    r = fits_pkg::value("filter_r_ohm");
    c1 = fits_pkg::value("filter_c1_f");
    c2 = fits_pkg::value("filter_c2_f");
  end

  task automatic report(input string what);
    count++;
    $display("ERROR %0.3f ns: %s", $realtime * 1e-3, what);
  endtask

  // control window while locked
  always @(posedge ref_clk) begin
    // a bench clamp holds vctrl itself, so the window is judged again only 16 cycles after release
    if (clamped) quiet = 0;
    else if (run === 1'b1 && cp_en === 1'b1 && late === 1'b0) quiet++;
    else quiet = 0;
    if (!clamped && (locked === 1'b1 || quiet >= QUIET_CYCLES)) v = node(segment, $realtime * 1e-12, 0, r, c1, c2);
    else v = window_low;
    if (v < window_low || v > window_high) begin
      if (!window_reported)
        report($sformatf("vctrl %.4f V outside %.3f to %.3f V while locked", v, window_low, window_high));
      window_reported = 1;
    end else window_reported = 0;
  end

  // up and dn overlap
  always @(up or dn)
    if (up === 1'b1 && dn === 1'b1 && !overlap) begin
      overlap = 1;
      overlap_reported = 0;
      overlap_start = $realtime;
    end else if (!(up === 1'b1 && dn === 1'b1) && overlap) begin
      overlap = 0;
      if ($realtime - overlap_start > overlap_limit && !overlap_reported)
        report($sformatf("up and dn overlapped %.1f ps", $realtime - overlap_start));
    end

  always @(posedge ref_clk)
    if (overlap && $realtime - overlap_start > overlap_limit && !overlap_reported) begin
      overlap_reported = 1;
      report("up and dn held together");
    end

  // tri-state and ratio, checked mid-cycle because cp_en and run move on the rising edge
  always @(negedge ref_clk) begin
    if (run !== 1'b1 && cp_en === 1'b1) begin
      if (!tristate_reported) report("cp_en high while run is low");
      tristate_reported = 1;
    end else tristate_reported = 0;
    if (run === 1'b1 && (sel === 2'b11 || $isunknown(sel))) begin
      if (!ratio_reported) report($sformatf("sel %b selects no ratio while running", sel));
      ratio_reported = 1;
    end else ratio_reported = 0;
  end

  final $display("model_errors = %0d", count);

endmodule
