`timescale 1ps/1fs
package math_pkg;

  typedef logic [385:0] segment_t;

  // pinned holds vctrl at the rail given as tap, while mid relaxes to it through R
  function automatic segment_t pack(input real time_s, input real out_v, input real mid_v,
                                    input real current_a, input bit preset, input real tap_v,
                                    input real slope_v_per_s, input bit pinned);
    return {pinned, preset, $realtobits(slope_v_per_s), $realtobits(tap_v), $realtobits(current_a),
            $realtobits(mid_v), $realtobits(out_v), $realtobits(time_s)};
  endfunction

  // approach to the tap at a bounded slope
  function real ramp(input real start_v, input real tap_v, input real slope, input real span);
    real step;
    step = slope * span;
    if (tap_v > start_v) return (tap_v - start_v <= step) ? tap_v : start_v + step;
    return (start_v - tap_v <= step) ? tap_v : start_v - step;
  endfunction

  // vctrl, or with mid set the node between R and C1, span after the segment starts
  function real voltage(input real span, input real out_v, input real mid_v, input real current,
                        input bit preset, input real tap, input real slope, input bit pinned,
                        input bit mid, input real r, input real c1, input real c2);
    real total, charge, difference, tau, final_difference;
    if (span <= 0.0) return mid ? mid_v : out_v;
    if (preset) return ramp(mid ? mid_v : out_v, tap, slope, span);
    if (pinned) return mid ? tap + (mid_v - tap) * $exp(-span / (r * c1)) : tap;
    total = c1 + c2;
    charge = c1 * mid_v + c2 * out_v + current * span;
    tau = r * c1 * c2 / total;
    final_difference = current * r * c1 / total;
    difference = final_difference + (out_v - mid_v - final_difference) * $exp(-span / tau);
    return mid ? (charge - c2 * difference) / total : (charge + c1 * difference) / total;
  endfunction

  function real node(input segment_t segment, input real time_s, input bit mid,
                     input real r, input real c1, input real c2);
    return voltage(time_s - $bitstoreal(segment[63:0]), $bitstoreal(segment[127:64]),
                   $bitstoreal(segment[191:128]), $bitstoreal(segment[255:192]), segment[384],
                   $bitstoreal(segment[319:256]), $bitstoreal(segment[383:320]), segment[385], mid,
                   r, c1, c2);
  endfunction

  // distance of vctrl past the rail, positive beyond it
  function automatic real beyond(input real span, input real out_v, input real mid_v, input real current,
                                 input real rail, input bit upward, input real r, input real c1,
                                 input real c2);
    real v;
    v = voltage(span, out_v, mid_v, current, 0, 0.0, 0.0, 0, 0, r, c1, c2);
    return upward ? v - rail : rail - v;
  endfunction

  // First time after the start at which vctrl reaches the rail, or -1. vctrl is a line plus one
  // exponential, so it turns at most once and each side of the turn is bracketed and bisected.
  function automatic real rail_time(input real out_v, input real mid_v, input real current, input real rail,
                                    input bit upward, input real r, input real c1, input real c2);
    real total, tau, final_difference, bend, slope, turn, low, high, middle;
    int doubling;

    if (beyond(0.0, out_v, mid_v, current, rail, upward, r, c1, c2) >= 0.0) return -1.0;
    total = c1 + c2;
    tau = r * c1 * c2 / total;
    final_difference = current * r * c1 / total;
    slope = current / total;
    bend = c1 * (out_v - mid_v - final_difference) / total;
    turn = 0.0;
    if (bend != 0.0 && slope * tau / bend > 0.0 && slope * tau / bend < 1.0)
      turn = -tau * $ln(slope * tau / bend);

    low = 0.0;
    high = -1.0;
    if (turn > 0.0 && beyond(turn, out_v, mid_v, current, rail, upward, r, c1, c2) >= 0.0) high = turn;
    else begin
      // past the turn vctrl heads for the line, so a line leaving the rail never reaches it
      if ((upward ? slope : -slope) < 0.0) return -1.0;
      if (slope == 0.0 && beyond(1e3 * tau + turn, out_v, mid_v, current, rail, upward, r, c1, c2) <= 0.0)
        return -1.0;
      low = turn;
      high = turn + tau;
      for (doubling = 0; doubling < 200; doubling++) begin
        if (beyond(high, out_v, mid_v, current, rail, upward, r, c1, c2) >= 0.0) break;
        high = turn + 2.0 * (high - turn);
      end
      if (doubling == 200) return -1.0;
    end

    while (high - low > 1e-16 && high - low > 1e-12 * high) begin
      middle = 0.5 * (low + high);
      if (beyond(middle, out_v, mid_v, current, rail, upward, r, c1, c2) >= 0.0) high = middle;
      else low = middle;
    end
    return high;
  endfunction

endpackage
