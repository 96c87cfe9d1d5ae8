`timescale 1ps/1fs
module pll_lockwin (
  input logic up,
  input logic dn,
  input logic ref_clk,
  output logic late
);

  real lead_s, lag_s, clear_ps;
  real opened;
  real clear_at = -1.0;
  bit open = 0;
  bit leading;
  bit verdict = 0;

  initial begin
    lead_s = fits_pkg::value("lockwin_lead_s");
    lag_s = fits_pkg::value("lockwin_lag_s");
    clear_ps = fits_pkg::value("lockwin_clear_s") * 1e12;
    if (!(clear_ps > 0.0)) begin
      $display("ERROR pll_lockwin: lockwin_clear_s must be positive");
      $fatal(1, "bad clear delay");
    end
    late = 0;
  end

  always @(up or dn) begin
    if ((up ^ dn) === 1'b1 && !open) begin
      open = 1;
      opened = $realtime;
      leading = dn;
    end else if ((up ^ dn) !== 1'b1 && open) begin
      open = 0;
      if (($realtime - opened) * 1e-12 > (leading ? lead_s : lag_s)) verdict <= #0.002 ~verdict;
    end
  end

  // the verdict is placed 2 fs after the comparison ends, once the edge that closed it has set clear_at
  always @(verdict)
    if ($realtime <= clear_at) late <= #(clear_at - $realtime + 0.001) 1'b1;
    else late = 1'b1;

  // clear of the circuit, which the verdict of a comparison closed by the same edge follows
  always @(posedge ref_clk) begin
    clear_at = $realtime + clear_ps;
    late <= #(clear_ps) 1'b0;
  end

endmodule
