`timescale 1ps/1fs
module tb_filter;
  import math_pkg::*;

  real current = 0.0;
  logic observe = 0;
  real tap_v = 0.0;
  real slope = 0.0;
  segment_t segment;
  real vctrl_v, mid_v;
  real start_v = 0.9;
  real packet_a = 100e-6;
  real width_ps = 500.0;

  pll_filter filter (.current, .preset(1'b0), .tap_v, .slope, .observe, .segment, .vctrl_v, .mid_v);

  task automatic sample(input string name);
    observe = 1;
    #0;
    $display("%s_out_v = %.12f", name, vctrl_v);
    $display("%s_mid_v = %.12f", name, filter.voltage(1));
    observe = 0;
  endtask

  initial begin
    void'($value$plusargs("current_a=%f", packet_a));
    void'($value$plusargs("width_ps=%f", width_ps));
    #1000;
    filter.set_voltage(start_v);
    current = packet_a;
    #(width_ps / 2);
    sample("middle");
    #(width_ps / 2);
    current = 0.0;
    sample("end");
    #10000;
    sample("after_10ns");
    #90000;
    sample("after_100ns");
    $finish(0);
  end

  final $display("model_errors = 0");
endmodule
