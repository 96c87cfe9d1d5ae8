`timescale 1ps/1fs
module tb_checks;
  import math_pkg::*;

  localparam real PERIOD_PS = 20000.0;

  logic ref_clk = 0;
  logic run = 1;
  logic cp_en = 1;
  logic up = 0;
  logic dn = 0;
  logic late = 0;
  logic locked = 1'bz;
  logic [1:0] sel = 2'b10;
  segment_t segment;
  string name;

  pll_model_checks checks (.ref_clk, .run, .cp_en, .up, .dn, .late, .locked, .sel, .clamped(1'b0), .segment);

  always #(PERIOD_PS / 2) ref_clk = ~ref_clk;

  // vctrl held at v from now on
  task automatic hold(input real v);
    segment = pack($realtime * 1e-12, v, v, 0.0, 0, 0.0, 0.0, 0);
  endtask

  task automatic both(input real width_ps);
    up = 1;
    dn = 1;
    #(width_ps);
    up = 0;
    dn = 0;
  endtask

  // each case plants one violation into a loop that otherwise keeps every property
  initial begin
    hold(0.9);
    late = 1;
    if (!$value$plusargs("case=%s", name)) name = "";
    repeat (2) @(posedge ref_clk);
    #(PERIOD_PS / 4);
    if (name == "clean") begin
      locked = 1;
      both(200.0);
      repeat (3) @(posedge ref_clk);
    end else if (name == "window_locked") begin
      locked = 1;
      hold(1.3);
      repeat (3) @(posedge ref_clk);
    end else if (name == "window_twice") begin
      locked = 1;
      hold(0.4);
      repeat (3) @(posedge ref_clk);
      hold(0.9);
      repeat (3) @(posedge ref_clk);
      hold(1.3);
      repeat (3) @(posedge ref_clk);
    end else if (name == "window_quiet") begin
      late = 0;
      hold(0.4);
      repeat (20) @(posedge ref_clk);
    end else if (name == "overlap") begin
      both(400.0);
    end else if (name == "overlap_held") begin
      both(3.0 * PERIOD_PS);
      @(posedge ref_clk);
    end else if (name == "tristate") begin
      run = 0;
      repeat (3) @(posedge ref_clk);
    end else if (name == "ratio") begin
      sel = 2'b11;
      repeat (3) @(posedge ref_clk);
    end else $display("ERROR tb_checks: unknown case %s", name);
    repeat (2) @(posedge ref_clk);
    $finish(0);
  end

endmodule
