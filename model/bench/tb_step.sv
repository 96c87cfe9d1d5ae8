`timescale 1ps/1fs
module tb_step;

  localparam real PERIOD_PS = 20000.0;
  localparam int RATIO = 24;
  localparam int BIAS_START_EDGES = 400;
  localparam int WAKE_EDGE = 500;
  localparam int MAX_CYCLES = 1000;
  localparam int MAX_FB = 1200;
  // loop gain g = 1
  localparam real REFERENCE_GAIN = 100e-6 * 7.0e3 * 450e6 / 24;

  logic ref_clk = 0;
  logic run_req = 0;
  logic bias_en = 1;
  logic bias_start = 1;
  logic cp_en = 0;
  logic preset = 0;
  logic [1:0] vsel = 2'b00;
  logic [3:0] icp = 0;
  logic [4:0] band = 0;
  logic [1:0] sel = 2'b10;
  logic fb, up, dn, late, vhi, vlo, run;
  real vctrl_v, freq_hz;

  pll_model dut (.ref_clk, .run_req, .bias_en, .bias_start, .cp_en, .preset, .vsel, .icp, .band, .sel,
                 .locked(1'b0), .fb, .up, .dn, .late, .vhi, .vlo, .vctrl_v, .freq_hz, .run);

  int cycles = 100;
  real error_ns = 2.0;
  string codes;
  real target, vcal, vlock, shift_ps, best;
  real loop_gain, asked_gain, pump_scale = 1.0;
  int preset_band, code;

  real ref_edges [0:MAX_CYCLES];
  real fb_edges [0:MAX_FB-1];
  int late_samples [0:MAX_CYCLES];
  int fb_count = 0;

  function automatic int hex_digit(input byte c);
    if (c >= "0" && c <= "9") return c - "0";
    if (c >= "a" && c <= "f") return c - "a" + 10;
    return -1;
  endfunction

  // preset band, lock voltage and pump code
  initial begin
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 20 || cycles > MAX_CYCLES) begin
      $display("ERROR tb_step: +cycles=20..%0d is needed", MAX_CYCLES);
      $fatal(1, "bad cycles");
    end
    void'($value$plusargs("error_ns=%f", error_ns));
    if (!$value$plusargs("icp_codes=%s", codes) || codes.len() != 32) begin
      $display("ERROR tb_step: +icp_codes needs one hex digit for each of 32 bands");
      $fatal(1, "bad icp codes");
    end

    target = RATIO / (PERIOD_PS * 1e-12);
    vcal = 0.5 * fits_pkg::value("vdd_v");
    preset_band = 0;
    best = 1e30;
    for (int b = 0; b < 32; b++)
      if ((dut.osc.frequency(b, vcal) - target) ** 2 < best) begin
        best = (dut.osc.frequency(b, vcal) - target) ** 2;
        preset_band = b;
      end

    // band and code the logic chose, where given
    if ($value$plusargs("band=%d", preset_band) && (preset_band < 0 || preset_band > 31)) begin
      $display("ERROR tb_step: +band must lie in 0 to 31");
      $fatal(1, "bad band");
    end
    vlock = dut.osc.voltage_for(preset_band, target);
    code = hex_digit(codes[preset_band]);
    if ($value$plusargs("icp_code=%d", code) && code > 15) code = -1;
    if (code < 1) begin
      $display("ERROR tb_step: no pump code for band %0d", preset_band);
      $fatal(1, "bad icp code");
    end
    band = preset_band;
    icp = code;

    loop_gain = 0.5 * (fits_pkg::item("icp_up_a", code) + fits_pkg::item("icp_down_a", code))
              * fits_pkg::value("filter_r_ohm") * dut.osc.gain(preset_band, vlock) / RATIO / REFERENCE_GAIN;
    if ($value$plusargs("gain=%f", asked_gain)) begin
      pump_scale = asked_gain / loop_gain;
      loop_gain = asked_gain;
      dut.cp.set_scale(pump_scale);
    end
    shift_ps = (fits_pkg::value("wake_latency_s") + error_ns * 1e-9) * 1e12;
  end

  // reference, moved after the wake edge so that the first fb edge leads by the error
  initial begin
    for (int k = 0; k <= WAKE_EDGE + cycles + 1; k++) begin
      #((k + 0.5) * PERIOD_PS + (k > WAKE_EDGE ? shift_ps : 0.0) - $realtime);
      ref_clk = 1;
      if (k == BIAS_START_EDGES) bias_start = 0;
      if (k > WAKE_EDGE) begin
        late_samples[k - WAKE_EDGE - 1] = late;
        if (k <= WAKE_EDGE + cycles) ref_edges[k - WAKE_EDGE - 1] = $realtime;
      end
      #(PERIOD_PS / 2);
      ref_clk = 0;
      if (k == WAKE_EDGE - 1) begin
        dut.filter.set_voltage(vlock);
        run_req = 1;
      end
    end
    report();
    $finish(0);
  end

  always @(posedge run) cp_en = 1;

  always @(posedge fb)
    if (fb_count < MAX_FB) begin
      fb_edges[fb_count] = $realtime;
      fb_count++;
    end

  task automatic report();
    real error, d;
    $display("band = %0d", preset_band);
    $display("icp_code = %0d", code);
    $display("vlock_v = %.6f", vlock);
    $display("wake_latency_ps = %.3f", fits_pkg::value("wake_latency_s") * 1e12);
    $display("loop_gain = %.5f", loop_gain);
    $display("pump_scale = %.5f", pump_scale);
    $display("cycles = %0d", cycles);
    for (int k = 0; k < cycles; k++) begin
      error = 1e30;
      for (int j = 0; j < fb_count; j++) begin
        d = fb_edges[j] - ref_edges[k];
        if (d * d < error * error) error = d;
      end
      if (error * error < (PERIOD_PS / 2) ** 2) $display("error_ps %0d %.3f", k + 1, error);
      else $display("error_ps %0d nan", k + 1);
      $display("late %0d %0d", k + 1, late_samples[k + 1]);
    end
  endtask

endmodule
