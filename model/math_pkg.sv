`timescale 1ps/1fs
package math_pkg;

  typedef logic [384:0] segment_t;

  function automatic segment_t pack(input real time_s, input real out_v, input real mid_v,
                                    input real current_a, input bit preset, input real tap_v,
                                    input real slope_v_per_s);
    return {preset, $realtobits(slope_v_per_s), $realtobits(tap_v), $realtobits(current_a),
            $realtobits(mid_v), $realtobits(out_v), $realtobits(time_s)};
  endfunction

  function automatic real start_of(input segment_t segment);
    return $bitstoreal(segment[63:0]);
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
                        input bit preset, input real tap, input real slope, input bit mid,
                        input real r, input real c1, input real c2);
    real total, charge, difference, tau, final_difference;
    if (span <= 0.0) return mid ? mid_v : out_v;
    if (preset) return ramp(mid ? mid_v : out_v, tap, slope, span);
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
                   $bitstoreal(segment[319:256]), $bitstoreal(segment[383:320]), mid, r, c1, c2);
  endfunction

endpackage
