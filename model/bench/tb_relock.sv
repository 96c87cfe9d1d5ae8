`timescale 1ns/1ps
module tb_relock;

  localparam real PERIOD_NS = 20.0;
  localparam int COLD_CYCLES = 2500;
  localparam int RELOCK_CYCLES = 200;
  localparam int HOLD_CYCLES = 50;
  localparam int SHORT_STANDBY = 200;
  localparam int LONG_STANDBY = (1 << 16) + 1;
  // 50 ms of reference cycles
  localparam int LEAK_STANDBY = 2_500_000;

  typedef enum logic [2:0] {
    RESET = 3'd0, SEARCH = 3'd1, ACQUIRE = 3'd2, LOCKED = 3'd3, STANDBY = 3'd4, WAKE = 3'd5
  } mode_t;

  logic ref_clk = 1'b0;
  always #(PERIOD_NS / 2.0) ref_clk = ~ref_clk;

  // logic and model
  logic rst_n = 1'b0;
  logic standby = 1'b0;
  logic [1:0] ratio = 2'd2;
  logic locked, cal_fail, bias_start, run_req, cp_en, preset;
  logic [1:0] vsel, sel;
  logic [3:0] icp;
  logic [4:0] band;
  logic [7:0] rdata;
  logic fb, up, dn, late, vhi, vlo, run;
  real vctrl_v, freq_hz;

  pll_ctrl ctrl (
    .ref_clk, .rst_n, .standby, .ratio, .addr(5'd0), .wdata(8'd0), .we(1'b0), .rdata,
    .up, .dn, .late, .vhi, .vlo, .locked, .cal_fail, .bias_start, .run(run_req), .cp_en, .preset, .vsel,
    .icp, .band, .sel
  );

  pll_model model (
    .ref_clk, .run_req, .bias_en(1'b1), .bias_start, .cp_en, .preset, .vsel, .icp, .band, .sel, .locked,
    .fb, .up, .dn, .late, .vhi, .vlo, .vctrl_v, .freq_hz, .run
  );

  mode_t mode;
  assign mode = mode_t'(ctrl.state);

  int failures = 0;
  string run_case;

  function automatic int divide_of(logic [1:0] code);
    return code == 2'd0 ? 16 : code == 2'd1 ? 20 : 24;
  endfunction

  function automatic logic [4:0] code_of(logic [1:0] code);
    return ctrl.codes[code*5 +: 5];
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("ERROR tb_relock %s at %.1f ns", what, $realtime);
  endtask

  // lock of the logic itself, timed from the event to the edge that sets it, or -1
  task automatic wait_locked(input real since, input int limit, output real micro);
    micro = -1.0;
    for (int count = 0; count < limit; count++) begin
      @(posedge ref_clk);
      #1;
      if (locked) begin
        micro = ($realtime - 1.0 - since) * 1e-3;
        break;
      end
    end
  endtask

  task automatic hold(input string what);
    for (int count = 0; count < HOLD_CYCLES; count++) begin
      @(posedge ref_clk);
      #1;
      if (!locked) begin
        fail($sformatf("%s: lock lost after %0d cycles", what, count));
        break;
      end
    end
  endtask

  // bias level when the search starts, from power-up
  real bias_error_pct = -1.0;
  always @(posedge ref_clk)
    if (rst_n && mode != RESET && bias_error_pct < 0.0) bias_error_pct = 100.0 * (1.0 - model.bias.level);

  task automatic cold_start(input logic [1:0] code);
    real micro;
    ratio = code;
    rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    #3.1 rst_n = 1'b1;
    wait_locked($realtime, COLD_CYCLES, micro);
    $display("cold_lock_n%0d = %0d", divide_of(code), micro >= 0.0 && !cal_fail && sel == code);
    $display("cold_lock_n%0d_us = %.4f", divide_of(code), micro);
    if (micro < 0.0) fail($sformatf("no lock after a cold start at N = %0d", divide_of(code)));
    else hold("after the cold start");
    for (int other = 0; other < 3; other++) $display("band_n%0d = %0d", divide_of(2'(other)), code_of(2'(other)));
    $display("icp_code_n%0d = %0d", divide_of(code), icp);
    $display("bias_error_at_search_pct = %.4f", bias_error_pct);
  endtask

  // last comparison out of lock at the pins, sampled as the logic samples it
  real last_late = 0.0;
  always @(negedge ref_clk) if (late === 1'b1 || up === 1'b1 || dn === 1'b1) last_late = $realtime;

  // Relock after an event, through the path expected, with the retained band. The time splits
  // into the preset (the wake mode), acquisition up to the last comparison out of lock, and the
  // lock count from there to locked.
  task automatic relock(input string what, input string name, input mode_t path, input real since);
    real micro, wake_end, settled;
    logic seen, waking;
    seen = 1'b0;
    waking = 1'b0;
    micro = -1.0;
    wake_end = since;
    last_late = since;
    for (int count = 0; count < RELOCK_CYCLES; count++) begin
      @(posedge ref_clk);
      #1;
      seen |= mode == path;
      if (mode == WAKE) waking = 1'b1;
      else if (waking && wake_end == since) wake_end = $realtime - 1.0;
      if (mode == SEARCH) fail($sformatf("%s: searched again", what));
      if (locked && count > 2) begin
        micro = ($realtime - 1.0 - since) * 1e-3;
        break;
      end
    end
    if (!seen) fail($sformatf("%s: mode %s never entered", what, path.name()));
    if (micro < 0.0) fail($sformatf("%s: no lock within %0d cycles", what, RELOCK_CYCLES));
    if (band != code_of(sel) || sel != ratio) fail($sformatf("%s: running band or ratio wrong", what));
    settled = last_late > wake_end ? last_late : wake_end;
    $display("%s_us = %.4f", name, micro);
    $display("%s_preset_us = %.4f", name, (wake_end - since) * 1e-3);
    $display("%s_acquire_us = %.4f", name, (settled - wake_end) * 1e-3);
    $display("%s_lock_us = %.4f", name, micro >= 0.0 ? micro - (settled - since) * 1e-3 : -1.0);
    hold(what);
  endtask

  task automatic rate_change(input logic [1:0] code, input bit timed);
    string what;
    what = $sformatf("rate change %0d to %0d", divide_of(ratio), divide_of(code));
    @(negedge ref_clk);
    ratio = code;
    if (timed) relock(what, $sformatf("rate_n%0d_n%0d", divide_of(sel), divide_of(code)), WAKE, $realtime);
    else relock(what, $sformatf("move_n%0d", divide_of(code)), WAKE, $realtime);
  endtask

  task automatic standby_for(input int cycles, input string name, input mode_t path);
    @(negedge ref_clk);
    standby = 1'b1;
    repeat (cycles) @(posedge ref_clk);
    @(negedge ref_clk);
    standby = 1'b0;
    relock($sformatf("standby of %0d cycles", cycles), name, path, $realtime);
  endtask

  initial begin
    int code;
    if (!$value$plusargs("case=%s", run_case)) run_case = "";
    if (run_case == "cold" && $value$plusargs("ratio=%d", code) && code >= 0 && code <= 2) begin
      cold_start(2'(code));
    end else if (run_case == "relock") begin
      cold_start(2'd0);

      // every ordered pair of ratios once
      rate_change(2'd1, 1);
      rate_change(2'd2, 1);
      rate_change(2'd0, 1);
      rate_change(2'd2, 1);
      rate_change(2'd1, 1);
      rate_change(2'd0, 1);

      // short standby keeps the filter, one over 2^16 cycles wakes through the preset path
      for (int other = 0; other < 3; other++) begin
        if (other != 0) rate_change(2'(other), 0);
        standby_for(SHORT_STANDBY, $sformatf("standby_short_n%0d", divide_of(2'(other))), ACQUIRE);
        standby_for(LONG_STANDBY, $sformatf("standby_long_n%0d", divide_of(2'(other))), WAKE);
      end

      // the leakage carries vctrl furthest in the longest standby; 2.5 million cycles, so asked for
      if ($test$plusargs("leak_standby")) standby_for(LEAK_STANDBY, "standby_50ms_n24", WAKE);
    end else fail("no +case=cold with +ratio=0..2, nor +case=relock");
    $display("tb_failures = %0d", failures);
    $finish(0);
  end

endmodule
