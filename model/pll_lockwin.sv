`timescale 1ps/1fs
module pll_lockwin (
  input logic up,
  input logic dn,
  input logic ref_clk,
  output logic late
);

  real lead_s, lag_s;
  real opened;
  bit open = 0;
  bit leading;

  initial begin
    lead_s = fits_pkg::value("lockwin_lead_s");
    lag_s = fits_pkg::value("lockwin_lag_s");
    late = 0;
  end

  always @(up or dn) begin
    if ((up ^ dn) === 1'b1 && !open) begin
      open = 1;
      opened = $realtime;
      leading = dn;
    end else if ((up ^ dn) !== 1'b1 && open) begin
      open = 0;
      // a comparison closed by the reference edge must land after that edge's clear
      if (($realtime - opened) * 1e-12 > (leading ? lead_s : lag_s)) late <= #0.002 1'b1;
    end
  end

  // clear 1 fs after the edge, so a flop on the same edge still takes the verdict
  always @(posedge ref_clk) late <= #0.001 1'b0;

endmodule
