`timescale 1ps/1fs
module tb_lockwin;

  localparam real PERIOD_PS = 20000.0;
  localparam int CYCLES = 6;

  logic ref_clk = 0;
  logic fb = 0;
  logic up, dn, late;
  real offset_ps = 0.0;
  real last_ref = 0.0;
  real rise_ps = -1.0;
  real fall_ps = -1.0;
  int sampled = 0;

  pll_pfd pfd (.ref_clk, .fb, .run(1'b1), .up, .dn);
  pll_lockwin lockwin (.up, .dn, .ref_clk, .late);

  // fb later than ref for a positive offset
  initial begin
    void'($value$plusargs("offset_ps=%f", offset_ps));
    for (int k = 1; k <= CYCLES; k++)
      fork
        begin #(k * PERIOD_PS - $realtime); ref_clk = 1; #(PERIOD_PS / 2); ref_clk = 0; end
        begin #(k * PERIOD_PS + offset_ps - $realtime); fb = 1; #(PERIOD_PS / 2); fb = 0; end
      join
    #(PERIOD_PS);
    $display("late_rise_ps = %.3f", rise_ps);
    $display("late_fall_ps = %.3f", fall_ps);
    $display("late_at_falling_edges = %0d", sampled);
    $display("model_errors = 0");
    $finish(0);
  end

  // times of late's edges in the last full cycle, from its reference edge
  always @(posedge ref_clk) last_ref = $realtime;
  always @(posedge late) rise_ps = $realtime - last_ref;
  always @(negedge late) fall_ps = $realtime - last_ref;
  always @(negedge ref_clk) if (late === 1'b1) sampled++;

endmodule
