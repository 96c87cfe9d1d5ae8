`timescale 1ps/1fs
module pll_model
  import math_pkg::*;
(
  input logic ref_clk,
  input logic run_req,
  input logic bias_en,
  input logic bias_start,
  input logic cp_en,
  input logic preset,
  input logic [1:0] vsel,
  input logic [3:0] icp,
  input logic [4:0] band,
  input logic [1:0] sel,
  input logic locked,
  output logic fb,
  output logic up,
  output logic dn,
  output logic late,
  output logic vhi,
  output logic vlo,
  output real vctrl_v,
  output real freq_hz,
  output logic run
);

  localparam real RING_STEP_S = 100e-12;

  real bias_level, pump_current, tap_v, slope, mid_v;
  segment_t segment;
  logic ring;

  // phase-aligned wake
  initial run = 0;
  always @(posedge ref_clk) run <= #0.001 (run_req === 1'b1);

  pll_bias bias (.en(bias_en), .start(bias_start), .level(bias_level));

  pll_pfd pfd (.ref_clk, .fb, .run, .up, .dn);
  pll_lockwin lockwin (.up, .dn, .ref_clk, .late);

  pll_cp cp (.up, .dn, .en(cp_en), .icp, .current(pump_current));
  pll_cp_amp amp (.vsel, .tap_v, .slope);
  pll_filter filter (.current(pump_current), .preset, .tap_v, .slope, .observe(ref_clk), .segment,
                     .vctrl_v, .mid_v);

  pll_osc #(.STEP_S(RING_STEP_S)) osc (.run, .band, .bias_level, .segment, .ring, .freq_hz);
  pll_divider #(.RING_DELAY_S(RING_STEP_S)) divider (.ring, .run, .sel, .fb);

  pll_vmon vmon (.ref_clk, .segment, .vhi, .vlo);

  pll_model_checks checks (.ref_clk, .run, .cp_en, .up, .dn, .late, .locked, .sel, .clamped(filter.clamped), .segment);

endmodule
