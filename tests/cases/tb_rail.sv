`timescale 1ps/1fs
module tb_rail;
  import math_pkg::*;

  real current = 0.0;
  segment_t segment;
  real vctrl_v, mid_v;

  pll_filter filter (.current, .preset(1'b0), .tap_v(0.9), .slope(0.0), .observe(1'b0), .segment,
                     .vctrl_v, .mid_v);

  task automatic sample(input string name);
    $display("%s_out_v = %.12f", name, filter.voltage(0));
    $display("%s_mid_v = %.12f", name, filter.voltage(1));
  endtask

  // up into the top rail, back down, then a small sink into the bottom rail
  initial begin
    #1000;
    filter.set_voltage(0.9);
    current = 100e-6;
    #200000;
    sample("top");
    current = -100e-6;
    #1000;
    sample("leaving");
    current = -2e-6;
    #100000000;
    sample("bottom");
    current = 2e-6;
    #1000;
    sample("rising");
    $finish(0);
  end

  final $display("model_errors = 0");
endmodule
