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
  bit judged, in_window;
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

  // each assertion fires once an occurrence, and its flag holds it off until the property holds again

  // control window while locked
  always @(posedge ref_clk) begin
    // a bench clamp holds vctrl itself, so the window is judged again only 16 cycles after release
    if (clamped) quiet = 0;
    else if (run === 1'b1 && cp_en === 1'b1 && late === 1'b0) quiet++;
    else quiet = 0;
    judged = !clamped && (locked === 1'b1 || quiet >= QUIET_CYCLES);
    v = judged ? node(segment, $realtime * 1e-12, 0, r, c1, c2) : window_low;
    in_window = v >= window_low && v <= window_high;
    if (!window_reported)
      assert (in_window) else begin
        count++;
        $error("vctrl %.4f V outside %.3f to %.3f V while locked", v, window_low, window_high);
      end
    window_reported = !in_window;
  end

  // up and dn overlap, judged when it ends and on each reference edge while it lasts
  always @(up or dn)
    if (up === 1'b1 && dn === 1'b1 && !overlap) begin
      overlap = 1;
      overlap_reported = 0;
      overlap_start = $realtime;
    end else if (!(up === 1'b1 && dn === 1'b1) && overlap) begin
      overlap = 0;
      if (!overlap_reported)
        assert ($realtime - overlap_start <= overlap_limit) else begin
          count++;
          $error("up and dn overlapped %.1f ps", $realtime - overlap_start);
        end
    end

  always @(posedge ref_clk)
    if (overlap && !overlap_reported) begin
      assert ($realtime - overlap_start <= overlap_limit) else begin
        count++;
        $error("up and dn held together %.1f ps", $realtime - overlap_start);
      end
      overlap_reported = $realtime - overlap_start > overlap_limit;
    end

  // tri-state and ratio, checked mid-cycle because cp_en and run move on the rising edge
  always @(negedge ref_clk) begin
    if (!tristate_reported)
      assert (run === 1'b1 || cp_en !== 1'b1) else begin
        count++;
        $error("cp_en high while run is low");
      end
    tristate_reported = run !== 1'b1 && cp_en === 1'b1;

    if (!ratio_reported)
      assert (run !== 1'b1 || (sel !== 2'b11 && !$isunknown(sel))) else begin
        count++;
        $error("sel %b selects no ratio while running", sel);
      end
    ratio_reported = run === 1'b1 && (sel === 2'b11 || $isunknown(sel));
  end

  final $display("model_errors = %0d", count);

endmodule
