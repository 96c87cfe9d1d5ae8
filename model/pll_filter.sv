`timescale 1ps/1fs
module pll_filter
  import math_pkg::*;
(
  input real current,
  input logic preset,
  input real tap_v,
  input real slope,
  input logic observe,
  output segment_t segment,
  output real vctrl_v,
  output real mid_v
);

  real r, c1, c2;
  real out_now, mid_now;
  real clamp_v;
  bit clamped = 0;

  initial begin
    r = fits_pkg::value("filter_r_ohm");
    c1 = fits_pkg::value("filter_c1_f");
    c2 = fits_pkg::value("filter_c2_f");
    segment = pack($realtime * 1e-12, 0.0, 0.0, current, preset === 1'b1, tap_v, slope);
    vctrl_v = 0.0;
    mid_v = 0.0;
  end

  function automatic real voltage(input bit mid);
    return node(segment, $realtime * 1e-12, mid, r, c1, c2);
  endfunction

  task automatic restart();
    out_now = voltage(0);
    mid_now = voltage(1);
    if (clamped) segment = pack($realtime * 1e-12, clamp_v, clamp_v, 0.0, 1, clamp_v, 0.0);
    else segment = pack($realtime * 1e-12, out_now, mid_now, current, preset === 1'b1, tap_v, slope);
    vctrl_v = out_now;
    mid_v = mid_now;
  endtask

  always @(current or preset or tap_v or slope) restart();

  always @(posedge observe) vctrl_v = voltage(0);

  // bench hooks: an initial condition on both capacitors, or both held at a voltage
  task automatic set_voltage(input real v);
    segment = pack($realtime * 1e-12, v, v, current, preset === 1'b1, tap_v, slope);
    vctrl_v = v;
    mid_v = v;
  endtask

  task automatic clamp(input real v);
    clamp_v = v;
    clamped = 1;
    restart();
  endtask

  task automatic release_clamp();
    clamped = 0;
    restart();
  endtask

endmodule
