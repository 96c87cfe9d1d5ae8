`timescale 1ns/1ps

// development stand-in for pll_model with the same ports: ideal edges, no bias settling
module pll_model (
  input  logic       ref_clk,
  input  logic       run_req,
  input  logic       bias_en,
  input  logic       bias_start,
  input  logic       cp_en,
  input  logic       preset,
  input  logic [1:0] vsel,
  input  logic [3:0] icp,
  input  logic [4:0] band,
  input  logic [1:0] sel,
  output logic       fb,
  output logic       up,
  output logic       dn,
  output logic       late,
  output logic       vhi,
  output logic       vlo,
  output logic       run,
  output real        vctrl_v,
  output real        freq_hz
);

  real f_vcal [32] = '{1.596e+09, 1.508e+09, 1.449e+09, 1.372e+09, 1.306e+09, 1.242e+09, 1.194e+09, 1.138e+09, 1.083e+09, 1.037e+09, 1e+09, 9.599e+08, 9.234e+08, 8.893e+08, 8.606e+08, 8.308e+08, 7.991e+08, 7.736e+08, 7.511e+08, 7.284e+08, 7.067e+08, 6.866e+08, 6.685e+08, 6.505e+08, 6.32e+08, 6.16e+08, 6.011e+08, 5.866e+08, 5.723e+08, 5.591e+08, 5.468e+08, 5.347e+08};
  real gain [32] = '{7.396e+08, 7.13e+08, 7.151e+08, 6.874e+08, 6.736e+08, 6.534e+08, 6.475e+08, 6.238e+08, 5.967e+08, 5.79e+08, 5.712e+08, 5.535e+08, 5.349e+08, 5.169e+08, 5.071e+08, 4.907e+08, 4.728e+08, 4.591e+08, 4.495e+08, 4.367e+08, 4.242e+08, 4.143e+08, 4.041e+08, 3.943e+08, 3.841e+08, 3.749e+08, 3.673e+08, 3.587e+08, 3.506e+08, 3.426e+08, 3.361e+08, 3.29e+08};
  real vdd = 1.8, r_ohm = 7.0e3, c1 = 57e-12, window_ns = 0.6, latency_ns = 1.3;
  real scale = 1.0;
  real vint, t_ref, t_fb, t_up, t_dn, next_fb;
  logic late_seen;
  int divide;
  event rescheduled;

  initial begin
    void'($value$plusargs("stub_scale=%f", scale));
    if ($test$plusargs("stub_neighbours")) begin
      f_vcal[5] = 1200e6 * 1.061 / scale;
      f_vcal[6] = 1200e6 * 0.970 / scale;
    end
    vint = 0.5 * vdd;
    {up, dn, late, vhi, vlo, run, fb, late_seen} = '0;
  end

  always @(posedge ref_clk) run <= run_req;

  always_comb divide = sel == 2'd0 ? 16 : sel == 2'd1 ? 20 : 24;

  function automatic real frequency(real v);
    real f;
    v = v > 1.25 ? 1.25 : v < 0.45 ? 0.45 : v;
    f = scale * (f_vcal[band] + gain[band] * (v - 0.5 * vdd));
    return f < 1e8 ? 1e8 : f;
  endfunction

  always @(band, vint, scale, sel) begin
    vctrl_v = vint;
    freq_hz = frequency(vint);
  end

  // preset slew about 0.4 V in 160 ns
  always @(posedge ref_clk) begin
    real target;
    target = vsel == 2'b01 ? 0.3 * vdd : vsel == 2'b10 ? 0.7 * vdd : 0.5 * vdd;
    if (preset) vint = vint + ((target - vint) > 0.05 ? 0.05 : (target - vint) < -0.05 ? -0.05 : target - vint);
    vhi <= vint > 0.625 * vdd;
    vlo <= vint < 0.375 * vdd;
    if (late_seen) late <= 1'b0;
    late_seen <= late;
  end

  // divider
  always begin
    @(posedge run);
    next_fb = $realtime + latency_ns + divide / frequency(vint) * 1e9;
    while (run) begin
      fork : wait_edge
        #((next_fb - $realtime > 0.001) ? next_fb - $realtime : 0.001);
        @(rescheduled);
        @(negedge run);
      join_any
      disable wait_edge;
      if (!run) break;
      if ($realtime < next_fb - 0.001) continue;
      fb = 1'b1;
      t_fb = $realtime;
      next_fb = $realtime + divide / frequency(vint) * 1e9;
      #0.2 fb = 1'b0;
    end
  end

  // detector
  always @(posedge ref_clk) if (run) begin up <= 1'b1; t_ref = $realtime; end
  always @(posedge fb) if (run) begin dn <= 1'b1; t_fb = $realtime; end
  always @(negedge run) begin up <= 1'b0; dn <= 1'b0; end

  always @(posedge up, posedge dn) if (up && dn) begin
    real width, charge;
    #0.2;
    width = t_ref - t_fb;
    if (width > window_ns || width < -window_ns) late <= 1'b1;
    if (cp_en) begin
      charge = icp * 12.5e-6 * (-width) * 1e-9;
      vint = vint + charge / c1;
      if (vint > vdd) vint = vdd;
      if (vint < 0.0) vint = 0.0;
      next_fb = next_fb - icp * 12.5e-6 * r_ohm * gain[band] * scale * (-width) * 1e-9 / frequency(vint) * 1e9;
      -> rescheduled;
    end
    up <= 1'b0;
    dn <= 1'b0;
  end

endmodule
