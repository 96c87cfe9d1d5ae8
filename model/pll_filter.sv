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

  // well above the rounding of voltage() at a 1 fs time step, so a node that has reached a
  // rail is pinned there and the rail timer can't re-arm itself at zero delay
  localparam real RAIL_TOLERANCE_V = 1e-6;

  real r, c1, c2, vdd;
  real clamp_v;
  bit clamped = 0;
  real pin_at = -1.0;
  event rearm;

  initial begin
    r = fits_pkg::value("filter_r_ohm");
    c1 = fits_pkg::value("filter_c1_f");
    c2 = fits_pkg::value("filter_c2_f");
    vdd = fits_pkg::value("vdd_v");
    segment = pack($realtime * 1e-12, 0.0, 0.0, current, preset === 1'b1, tap_v, slope, 0);
    vctrl_v = 0.0;
    mid_v = 0.0;
  end

  function automatic real voltage(input bit mid);
    return node(segment, $realtime * 1e-12, mid, r, c1, c2);
  endfunction

  // the pump can't drive vctrl past a rail, so vctrl is held there until its current turns
  task automatic start_segment(input real out_v, input real mid_now);
    real now, drive, top, bottom;
    now = $realtime * 1e-12;
    pin_at = -1.0;
    drive = current - (out_v - mid_now) / r;
    if (clamped)
      segment = pack(now, clamp_v, clamp_v, 0.0, 1, clamp_v, 0.0, 0);
    else if (preset === 1'b1)
      segment = pack(now, out_v, mid_now, current, 1, tap_v, slope, 0);
    else if (out_v >= vdd - RAIL_TOLERANCE_V && drive > 0.0)
      segment = pack(now, vdd, mid_now, current, 0, vdd, 0.0, 1);
    else if (out_v <= RAIL_TOLERANCE_V && drive < 0.0)
      segment = pack(now, 0.0, mid_now, current, 0, 0.0, 0.0, 1);
    else begin
      segment = pack(now, out_v, mid_now, current, 0, tap_v, slope, 0);
      top = rail_time(out_v, mid_now, current, vdd, 1, r, c1, c2);
      bottom = rail_time(out_v, mid_now, current, 0.0, 0, r, c1, c2);
      if (bottom >= 0.0 && (top < 0.0 || bottom < top)) top = bottom;
      if (top >= 0.0) pin_at = $realtime + top * 1e12;
    end
    vctrl_v = voltage(0);
    mid_v = voltage(1);
    -> rearm;
  endtask

  task automatic restart();
    start_segment(voltage(0), voltage(1));
  endtask

  always @(current or preset or tap_v or slope) restart();

  always begin
    if (pin_at < 0.0) @(rearm);
    else begin
      fork : rail
        begin
          #(pin_at - $realtime);
          restart();
        end
        @(rearm);
      join_any
      disable rail;
    end
  end

  always @(posedge observe) vctrl_v = voltage(0);

  // bench hooks: an initial condition on both capacitors, or both held at a voltage
  task automatic set_voltage(input real v);
    start_segment(v, v);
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
