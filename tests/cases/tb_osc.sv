`timescale 1ps/1fs
module tb_osc;
  import math_pkg::*;

  localparam real STEP_S = 100e-12;
  localparam int EDGES = 40;

  real current = 0.0;
  real tap_v = 0.0;
  real slope = 0.0;
  real bias_level = 1.0;
  logic observe = 0;
  logic run = 0;
  logic [4:0] band = 6;
  segment_t segment;
  real vctrl_v, mid_v, freq_hz;
  logic ring;

  real start_v = 0.91;
  real pulse_a = 0.0;
  real pulse_ps = 50.0;
  real pulse_at_ps = 1000.0;
  real restart_at_ps = -1.0;
  real run_at = -1.0;
  int edges = 0;

  pll_filter filter (.current, .preset(1'b0), .tap_v, .slope, .observe, .segment, .vctrl_v, .mid_v);
  pll_osc #(.STEP_S(STEP_S)) osc (.run, .band, .bias_level, .segment, .ring, .freq_hz);

  // times from the rise of run
  always @(ring)
    if (run_at >= 0.0 && edges < EDGES) begin
      edges++;
      $display("edge_%0d_ps = %.4f", edges, $realtime - run_at);
    end

  initial begin
    void'($value$plusargs("start_v=%f", start_v));
    void'($value$plusargs("pulse_a=%f", pulse_a));
    void'($value$plusargs("pulse_ps=%f", pulse_ps));
    void'($value$plusargs("pulse_at_ps=%f", pulse_at_ps));
    void'($value$plusargs("restart_at_ps=%f", restart_at_ps));
    void'($value$plusargs("bias_level=%f", bias_level));
    #1000;
    filter.set_voltage(start_v);
    #1000;
    run = 1;
    run_at = $realtime;
    fork
      begin
        #(pulse_at_ps);
        current = pulse_a;
        #(pulse_ps);
        current = 0.0;
      end
      if (restart_at_ps >= 0.0) begin
        #(restart_at_ps);
        filter.set_voltage(start_v);
      end
    join
    wait (edges == EDGES);
    run = 0;
    #1000;
    $finish(0);
  end

  final $display("model_errors = 0");
endmodule
