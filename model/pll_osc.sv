`timescale 1ps/1fs
module pll_osc
  import math_pkg::*;
#(
  parameter real STEP_S = 25e-12
) (
  input logic run,
  input logic [4:0] band,
  input real bias_level,
  input segment_t segment,
  output logic ring,
  output real freq_hz
);

  localparam int BANDS = 32;

  real grid [0:39];
  real curve [0:BANDS-1][0:39];
  int points;
  real r, c1, c2;
  real phase, next_phase, next_edge, fraction;
  real f_last, f_next;
  logic level;

  initial begin
    points = fits_pkg::count("osc_grid_v");
    for (int i = 0; i < points; i++) grid[i] = fits_pkg::item("osc_grid_v", i);
    for (int b = 0; b < BANDS; b++)
      for (int i = 0; i < points; i++) curve[b][i] = fits_pkg::item(fits_pkg::band_name(b), i);
    r = fits_pkg::value("filter_r_ohm");
    c1 = fits_pkg::value("filter_c1_f");
    c2 = fits_pkg::value("filter_c2_f");
    ring = 1;
    freq_hz = 0.0;
  end

  // piecewise linear over the grid, the end segments extended
  function automatic real frequency(input int b, input real v);
    int i = 0;
    real f;
    while (i < points - 2 && v > grid[i + 1]) i++;
    f = curve[b][i] + (curve[b][i + 1] - curve[b][i]) * (v - grid[i]) / (grid[i + 1] - grid[i]);
    return f > 0.0 ? f : 0.0;
  endfunction

  function automatic real gain(input int b, input real v);
    int i = 0;
    while (i < points - 2 && v > grid[i + 1]) i++;
    return (curve[b][i + 1] - curve[b][i]) / (grid[i + 1] - grid[i]);
  endfunction

  function automatic real voltage_for(input int b, input real f);
    real low, high, middle;
    low = grid[0] - 1.0;
    high = grid[points - 1] + 1.0;
    repeat (80) begin
      middle = 0.5 * (low + high);
      if (frequency(b, middle) < f) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // the segment unpacked once, for the many steps that read it
  real start_s, out_v, mid_v, current, tap, slope;
  bit preset, pinned;

  task automatic unpack();
    start_s = $bitstoreal(segment[63:0]);
    out_v = $bitstoreal(segment[127:64]);
    mid_v = $bitstoreal(segment[191:128]);
    current = $bitstoreal(segment[255:192]);
    tap = $bitstoreal(segment[319:256]);
    slope = $bitstoreal(segment[383:320]);
    preset = segment[384];
    pinned = segment[385];
  endtask

  function automatic real running_frequency();
    if ($isunknown(band)) return 0.0;
    return bias_level * frequency(band, voltage($realtime * 1e-12 - start_s, out_v, mid_v, current, preset,
                                                tap, slope, pinned, 0, r, c1, c2));
  endfunction

  real step_start, span, crossing;
  int serial = 0;
  int due = 0;
  segment_t held;

  // A step ends early at a change of segment or at the fall of run. Its end point is read on the
  // old segment, the left limit, so the trapezoid never spans a kink of vctrl. Each edge leaves
  // STEP_S after its crossing, so the ring output lags the true ring by exactly STEP_S.
  always @(posedge run) begin
    unpack();
    phase = 0.0;
    next_edge = 0.5;
    level = 1;
    step_start = $realtime;
    f_last = running_frequency();
    freq_hz = f_last;
    while (run === 1'b1) begin
      // a timer from an earlier, cut step can still fire, and is passed over by its number
      serial++;
      due <= #(STEP_S * 1e12) serial;
      held = segment;
      do @(due or segment or negedge run);
      while (run === 1'b1 && segment === held && due != serial);

      span = ($realtime - step_start) * 1e-12;
      if (span > 0.0) begin
        f_next = running_frequency();
        if (0.5 * (f_last + f_next) * STEP_S >= 0.5) begin
          $display("ERROR ring at %.3g Hz passes two edges in one step", f_next);
          $fatal(1, "ring step too long");
        end
        next_phase = phase + 0.5 * (f_last + f_next) * span;
        if (next_phase >= next_edge) begin
          fraction = (next_edge - phase) / (next_phase - phase);
          crossing = step_start + fraction * span * 1e12;
          // drop an edge found at the fall itself, where the held-high output must win
          if (run === 1'b1 || crossing < $realtime) begin
            level = ~level;
            ring <= #(crossing + STEP_S * 1e12 - $realtime) level;
          end
          next_edge += 0.5;
        end
        phase = next_phase;
      end
      if (run !== 1'b1) break;

      step_start = $realtime;
      if (segment !== held) begin
        unpack();
        f_last = running_frequency();
      end else begin
        f_last = f_next;
      end
      freq_hz = f_last;
    end
  end

  // stopped high, as the ring is held by run
  always @(negedge run) begin
    ring <= #(STEP_S * 1e12) 1'b1;
    freq_hz = 0.0;
  end

endmodule
