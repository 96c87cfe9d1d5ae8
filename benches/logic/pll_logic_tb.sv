`timescale 1ns/1ps

module pll_logic_tb;

  localparam real PERIOD_NS      = 20.0;
  localparam int  RELOCK_CYCLES  = 100;
  localparam int  COLD_CYCLES    = 2500;
  localparam int  STANDBY_LIMIT  = 1 << 16;
  localparam int  HISTORY        = 32;
  localparam real LOCK_ERROR_NS  = 1.0;
  localparam real RESOLUTION_PCT = 1.6;

  typedef enum logic [2:0] {
    RESET = 3'd0, SEARCH = 3'd1, ACQUIRE = 3'd2, LOCKED = 3'd3, STANDBY = 3'd4, WAKE = 3'd5
  } mode_t;

  // reference with a settable period and a one-off phase jump
  logic ref_clk = 1'b0;
  real  period_ns = PERIOD_NS;
  real  jump_ns = 0.0;
  int   ref_cycle = 0;

  initial forever begin
    #(period_ns / 2.0) ref_clk = 1'b1;
    ref_cycle++;
    #(period_ns / 2.0) ref_clk = 1'b0;
    if (jump_ns != 0.0) begin
      #(jump_ns);
      jump_ns = 0.0;
    end
  end

  // pll_ctrl's flops see the reference late by the delay of its clock tree
  real  clock_tree_ps = 0.0;
  logic ctrl_clk = 1'b0;

  always @(ref_clk) ctrl_clk <= #(clock_tree_ps * 1e-3) ref_clk;

  // product logic and loop model
  logic       rst_n = 1'b0;
  logic       standby = 1'b0;
  logic [1:0] ratio = 2'd2;
  logic [4:0] addr = 5'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic [7:0] rdata;
  logic       locked, cal_fail, bias_start, run_req, cp_en, preset;
  logic [1:0] vsel, sel;
  logic [3:0] icp;
  logic [4:0] band;
  logic       fb, up, dn, late, vhi, vlo, run;
  real        vctrl_v, freq_hz;

  pll_ctrl ctrl (
    .ref_clk (ctrl_clk), .rst_n (rst_n), .standby (standby), .ratio (ratio),
    .addr (addr), .wdata (wdata), .we (we), .rdata (rdata),
    .up (up), .dn (dn), .late (late), .vhi (vhi), .vlo (vlo),
    .locked (locked), .cal_fail (cal_fail), .bias_start (bias_start), .run (run_req),
    .cp_en (cp_en), .preset (preset), .vsel (vsel), .icp (icp), .band (band), .sel (sel)
  );

  // the model checks vctrl inside the window while locked, except while the bench clamps it
  logic model_checks_lock = 1'b1;
  wire  model_locked = model_checks_lock ? locked : 1'bz;

  pll_model model (
    .ref_clk (ref_clk), .run_req (run_req), .bias_en (1'b1), .bias_start (bias_start),
    .cp_en (cp_en), .preset (preset), .vsel (vsel), .icp (icp), .band (band), .sel (sel),
    .locked (model_locked),
    .fb (fb), .up (up), .dn (dn), .late (late), .vhi (vhi), .vlo (vlo), .run (run),
    .vctrl_v (vctrl_v), .freq_hz (freq_hz)
  );

  mode_t mode;
  assign mode = mode_t'(ctrl.state);

  // failure count of this case
  string case_name;
  int    failures = 0;
  int    cycle_limit = 0;

  function automatic void fail(string message);
    failures++;
    $display("ERROR logic %s at cycle %0d: %s", case_name, ref_cycle, message);
  endfunction

  function automatic int divide_of(logic [1:0] code);
    return code == 2'd0 ? 16 : code == 2'd1 ? 20 : 24;
  endfunction

  function automatic real target_hz(logic [1:0] code);
    return divide_of(code) / (period_ns * 1e-9);
  endfunction

  // phase error of fb against the last reference edge, one entry a reference cycle
  real t_ref = 0.0, error_now = 1e9;
  real error_history [HISTORY];
  int  fb_seen = 0;

  always @(posedge ref_clk) begin
    for (int index = HISTORY - 1; index > 0; index--) error_history[index] = error_history[index - 1];
    error_history[0] = fb_seen != 0 ? error_now : 1e9;
    fb_seen = 0;
    t_ref = $realtime;
  end

  always @(posedge fb) begin
    real error;
    error = $realtime - t_ref;
    if (error > period_ns / 2.0) error = error - period_ns;
    error_now = error;
    fb_seen = 1;
  end

  // lock must follow 16 comparisons under 1 ns; the detector and synchronisers add 2 cycles
  always @(posedge locked) begin
    for (int index = 2; index < 18; index++)
      if (error_history[index] > LOCK_ERROR_NS || error_history[index] < -LOCK_ERROR_NS) begin
        fail($sformatf("locked asserted with a phase error of %.2f ns %0d cycles before", error_history[index], index));
        break;
      end
  end

  // settled frequency of a band at vcal, from the model's own curves
  function automatic real band_hz(int code);
    return model.osc.frequency(code, 0.5 * fits_pkg::value("vdd_v"));
  endfunction

  // Each gain calibration is printed for the runner, which checks it against its own copy of the
  // rule on this case's fits. The register contents expected follow it and the bench's writes.
  int icp_expected [3] = '{8, 8, 8};
  int slips_expected = 0;
  int calibrations = 0;

  always @(negedge rst_n) begin
    icp_expected = '{8, 8, 8};
    slips_expected = 0;
  end

  always @(posedge ref_clk) begin
    #1;
    if (rst_n && ctrl.seq.search.done) begin
      $display("calibration ratio %0d band %0d period_ps %.3f clock_tree_ps %.0f slips_low %0d slips %0d code %0d fail %0d",
               divide_of(ctrl.seq.search_ratio), ctrl.seq.search.band, period_ns * 1e3, clock_tree_ps,
               ctrl.seq.search.slips_low, $signed(ctrl.seq.search.slips), ctrl.seq.search.icp,
               ctrl.seq.search.gain_fail);
      icp_expected[ctrl.seq.search_ratio] = ctrl.seq.search.icp;
      slips_expected = $signed(ctrl.seq.search.slips);
      calibrations++;
    end
  end

  // invariants checked in every case
  logic [4:0] band_locked;
  int         standby_cycles = 0;
  int         invariant_failures = 0;

  always @(posedge ref_clk) begin
    #1;
    if (rst_n) begin
      if (cp_en && preset) fail("cp_en and preset both high");
      if (locked && (mode != LOCKED || !cp_en || !run)) fail("locked without a closed loop");
      if (locked && band != band_locked) fail("band changed while locked");
      if (locked && icp != 4'(icp_expected[sel])) fail($sformatf("icp %0d while locked, not the ratio's code %0d", icp, icp_expected[sel]));
      if ((standby || ctrl.regs.ctrl_standby) && standby_cycles > 2 && (run_req || cp_en || preset)) fail("standby with run, cp_en or preset high");
    end
    band_locked = band;
    standby_cycles = standby || ctrl.regs.ctrl_standby ? standby_cycles + 1 : 0;
    if (cycle_limit != 0 && ref_cycle > cycle_limit) begin
      fail("cycle limit reached");
      finish_case();
    end
  end

  // register port
  task automatic write_register(logic [4:0] address, logic [7:0] data);
    @(negedge ref_clk);
    addr = address;
    wdata = data;
    we = 1'b1;
    @(negedge ref_clk);
    we = 1'b0;
  endtask

  task automatic read_register(logic [4:0] address, output logic [7:0] data);
    @(negedge ref_clk);
    addr = address;
    @(negedge ref_clk);
    data = rdata;
  endtask

  // pump codes and the slip count as the port reads them
  task automatic check_registers();
    logic [7:0] value;
    for (int code = 0; code < 3; code++) begin
      read_register(5'h05 + 5'(code), value);
      if (value != 8'(icp_expected[code]))
        fail($sformatf("icp code of ratio %0d reads %0d, not %0d", divide_of(2'(code)), value, icp_expected[code]));
    end
    read_register(5'h08, value);
    if (value != 8'(slips_expected)) fail($sformatf("slip count reads %0d, not %0d", $signed(value), slips_expected));
  endtask

  task automatic wait_cycles(int cycles);
    repeat (cycles) @(posedge ref_clk);
  endtask

  // cycles until locked, or -1
  task automatic wait_locked(int limit, output int cycles);
    cycles = -1;
    for (int count = 0; count < limit; count++) begin
      @(posedge ref_clk);
      #1;
      if (locked) begin
        cycles = count;
        break;
      end
    end
  endtask

  task automatic expect_lock(string what, int limit);
    int cycles;
    wait_locked(limit, cycles);
    // every later step of a case starts from lock, so a missed lock ends the case
    if (cycles < 0) begin
      fail($sformatf("%s: no lock within %0d cycles", what, limit));
      finish_case();
    end
    else $display("note %s: locked after %0d cycles (%.2f us)", what, cycles, cycles * period_ns * 1e-3);
  endtask

  task automatic expect_held(string what, int cycles);
    for (int count = 0; count < cycles; count++) begin
      @(posedge ref_clk);
      #1;
      if (!locked) begin
        fail($sformatf("%s: lock lost after %0d cycles", what, count));
        break;
      end
    end
  endtask

  task automatic start_cold(logic [1:0] code, int reset_cycles = 4);
    ratio = code;
    rst_n = 1'b0;
    wait_cycles(reset_cycles);
    #3.1 rst_n = 1'b1;
  endtask

  // the chosen band must be the nearest at vcal with the bias settled, within the search resolution
  task automatic check_band(logic [1:0] code);
    logic [7:0] value;
    real error, best, other;
    int best_band;
    read_register(5'h02 + code, value);
    error = 100.0 * (band_hz(value[4:0]) / target_hz(code) - 1.0);
    best = 1e9;
    best_band = 0;
    for (int other_band = 0; other_band < 32; other_band++) begin
      other = 100.0 * (band_hz(other_band) / target_hz(code) - 1.0);
      other = other < 0 ? -other : other;
      if (other < best) begin
        best = other;
        best_band = other_band;
      end
    end
    if ((error < 0 ? -error : error) > best + RESOLUTION_PCT)
      fail($sformatf("ratio %0d: band %0d at %.2f %% chosen, band %0d lies within %.2f %%",
                     divide_of(code), value, error, best_band, best));
    $display("note ratio %0d: band %0d at %.2f %% of the target at vcal", divide_of(code), value, error);
  endtask

  // the restart's path, then lock within the limit
  int preset_cycles;

  task automatic expect_restart(string what, mode_t wanted, mode_t unwanted, int limit);
    logic seen_wanted, seen_unwanted;
    int cycles;
    seen_wanted = 1'b0;
    seen_unwanted = 1'b0;
    cycles = -1;
    preset_cycles = 0;
    for (int count = 0; count < limit; count++) begin
      @(posedge ref_clk);
      #1;
      seen_wanted |= mode == wanted;
      seen_unwanted |= mode == unwanted;
      if (mode == WAKE && preset) preset_cycles++;
      if (locked && count > 4) begin
        cycles = count + 1;
        break;
      end
    end
    if (!seen_wanted) fail($sformatf("%s: mode %s never entered", what, wanted.name()));
    if (seen_unwanted) fail($sformatf("%s: mode %s entered", what, unwanted.name()));
    if (cycles < 0) begin
      fail($sformatf("%s: no lock within %0d cycles", what, limit));
      finish_case();
    end
    else $display("note %s: relocked after %0d cycles (%.2f us)", what, cycles, cycles * period_ns * 1e-3);
  endtask

  // a preset from between the taps lasts 5 cycles, from outside at least 8
  task automatic expect_preset(string what, bit from_inside);
    if (from_inside ? preset_cycles != 5 : preset_cycles < 8)
      fail($sformatf("%s: preset of %0d cycles from %s the taps", what, preset_cycles, from_inside ? "inside" : "outside"));
  endtask

  function automatic logic [4:0] code_of(logic [1:0] code);
    return ctrl.codes[code*5 +: 5];
  endfunction

  task automatic finish_case();
    $display("result %s failures %0d cal_fail %0d band %0d cp_en %0d", case_name, failures, cal_fail, band, cp_en);
    $finish;
  endtask

  // cases
  task automatic case_cold(logic [1:0] code);
    start_cold(code);
    expect_lock("cold start", COLD_CYCLES);
    if (cal_fail) fail("cal_fail set on a cold start");
    if (sel != code) fail("locked at the wrong ratio");
    for (int other = 0; other < 3; other++) check_band(2'(other));
    expect_held("after cold start", 200);
  endtask

  task automatic rate_change(logic [1:0] code);
    string what;
    what = $sformatf("rate change %0d to %0d", divide_of(ratio), divide_of(code));
    @(negedge ref_clk);
    ratio = code;
    expect_restart(what, WAKE, SEARCH, RELOCK_CYCLES);
    expect_preset(what, 1'b1);
    if (band != code_of(code) || sel != code) fail($sformatf("%s: running band or ratio wrong", what));
    expect_held(what, 200);
  endtask

  task automatic case_rates();
    start_cold(2'd0);
    expect_lock("cold start", COLD_CYCLES);
    rate_change(2'd1);
    rate_change(2'd2);
    rate_change(2'd0);
    rate_change(2'd2);
    rate_change(2'd1);
    rate_change(2'd0);
  endtask

  task automatic standby_for(int cycles, mode_t path, bit from_inside = 1'b1);
    string what;
    what = $sformatf("standby of %0d cycles", cycles);
    @(negedge ref_clk);
    standby = 1'b1;
    wait_cycles(3);
    if (locked) fail($sformatf("%s: locked in standby", what));
    wait_cycles(cycles - 3);
    @(negedge ref_clk);
    standby = 1'b0;
    if (path == WAKE) begin
      expect_restart(what, WAKE, SEARCH, RELOCK_CYCLES);
      expect_preset(what, from_inside);
    end
    else expect_restart(what, ACQUIRE, WAKE, RELOCK_CYCLES);
    expect_held(what, 200);
  endtask

  task automatic case_standby(int cycles, mode_t path);
    start_cold(2'd2);
    expect_lock("cold start", COLD_CYCLES);
    expect_held("before standby", 100);
    standby_for(cycles, path);
  endtask

  task automatic case_ref_jump();
    int cycles;
    start_cold(2'd1);
    expect_lock("cold start", COLD_CYCLES);
    expect_held("before the jump", 100);
    @(negedge ref_clk);
    jump_ns = 5.0;
    cycles = -1;
    for (int count = 0; count < 12; count++) begin
      @(posedge ref_clk);
      #1;
      if (!locked) begin
        cycles = count;
        break;
      end
    end
    if (cycles < 0) fail("5 ns jump: lock not lost within 12 cycles");
    expect_lock("after the 5 ns jump", COLD_CYCLES);
    if (cal_fail) fail("5 ns jump: cal_fail set");
  endtask

  // bands too flat for the pump codes: code 15 kept and cal_fail set, the loop still closed
  task automatic case_gain_low();
    start_cold(2'd2);
    wait_cycles(COLD_CYCLES);
    if (!cal_fail) fail("low gain: cal_fail not set");
    for (int code = 0; code < 3; code++)
      if (icp_expected[code] != 15) fail($sformatf("low gain: icp code %0d for N = %0d, not 15", icp_expected[code], divide_of(2'(code))));
    if (!cp_en || !run) fail("low gain: loop not closed");
  endtask

  // A reference too fast for band 0 at the window's top edge. Reset is held for 4 us, because
  // the reset count at twice the reference rate leaves the model's bias 0.3 % low in the first
  // calibration.
  task automatic case_unreachable();
    period_ns = 10.0;
    start_cold(2'd2, 400);
    wait_cycles(2 * COLD_CYCLES);
    if (!cal_fail) fail("unreachable ratio: cal_fail not set");
    if (code_of(2'd2) != 5'd0) fail($sformatf("unreachable ratio: code %0d, not the end code 0", code_of(2'd2)));
    if (band != 5'd0 || !cp_en || !run) fail("unreachable ratio: loop not closed on the end code");
    if (locked) fail("unreachable ratio: locked");
  endtask

  // the band given as a fraction off the target at vcal after a rate change
  task automatic case_band_off(real offset);
    real f_band;
    string what;
    what = $sformatf("band %.1f %% off", 100.0 * offset);
    start_cold(2'd1);
    expect_lock("cold start", COLD_CYCLES);
    f_band = band_hz(code_of(2'd2));
    @(negedge ref_clk);
    standby = 1'b1;
    wait_cycles(10);
    period_ns = 24.0 * (1.0 + offset) / f_band * 1e9;
    ratio = 2'd2;
    wait_cycles(10);
    @(negedge ref_clk);
    standby = 1'b0;
    expect_lock(what, 4 * RELOCK_CYCLES);
    expect_held(what, 200);
  endtask

  // vctrl held at a rail, as in a runaway loop
  task automatic case_rail(real rail_v);
    int cycles;
    string what;
    what = $sformatf("vctrl held at %.2f V", rail_v);
    start_cold(2'd1);
    expect_lock("cold start", COLD_CYCLES);
    expect_held("before the clamp", 100);
    @(negedge ref_clk);
    model_checks_lock = 1'b0;
    model.filter.clamp(rail_v);
    cycles = -1;
    for (int count = 0; count < 8; count++) begin
      @(posedge ref_clk);
      #1;
      if (!locked) begin
        cycles = count;
        break;
      end
    end
    if (cycles < 0) fail($sformatf("%s: lock not lost within 8 cycles", what));
    else $display("note %s: lock lost after %0d cycles", what, cycles + 1);
    wait_cycles(20);
    model.filter.release_clamp();
    model_checks_lock = 1'b1;
    expect_lock($sformatf("%s, after a new search", what), COLD_CYCLES);
    if (cal_fail) fail($sformatf("%s: cal_fail set", what));
  endtask

  task automatic case_corner(logic [1:0] code);
    start_cold(code);
    expect_lock("cold start", COLD_CYCLES);
    if (cal_fail) fail("cal_fail set in a healthy part");
    check_band(code);
    expect_held("after cold start", 200);
  endtask

  // two neighbours about the target at N = 24, the nearer one expected
  task automatic case_nearer(real expected_pct);
    logic [7:0] value;
    real error;
    start_cold(2'd2);
    expect_lock("cold start", COLD_CYCLES);
    check_band(2'd2);
    read_register(5'h04, value);
    error = 100.0 * (band_hz(value[4:0]) / target_hz(2'd2) - 1.0);
    if (error > expected_pct + 0.5 || error < expected_pct - 0.5)
      fail($sformatf("band at %.2f %% chosen, not the one at %.1f %%", error, expected_pct));
  endtask

  // the needed vctrl drifts up until vhi trips, as with a heating die
  task automatic case_drift();
    logic [14:0] codes_before, codes_after;
    real start_period;
    int steps;
    start_cold(2'd2);
    expect_lock("cold start", COLD_CYCLES);
    codes_before = ctrl.codes;
    start_period = period_ns;
    steps = 0;
    for (int count = 0; count < 6000 && !vhi; count++) begin
      @(negedge ref_clk);
      period_ns = start_period / (1.0 + 0.14 * count / 6000.0);
    end
    if (!vhi) fail("drift: vhi never set");
    for (int count = 0; count < 2000; count++) begin
      @(posedge ref_clk);
      if (ctrl.step_faster || ctrl.step_slower) steps++;
    end
    codes_after = ctrl.codes;
    if (steps != 1) fail($sformatf("drift: tracking stepped %0d times while locked", steps));
    for (int code = 0; code < 3; code++)
      if (codes_after[code*5 +: 5] != codes_before[code*5 +: 5] - 5'd1)
        fail($sformatf("drift: code of ratio %0d went from %0d to %0d", divide_of(2'(code)),
                       codes_before[code*5 +: 5], codes_after[code*5 +: 5]));
    if (!locked) fail("drift: lock lost while tracking");
    standby_for(50, WAKE, 1'b0);
    if (band != codes_after[10 +: 5]) fail("drift: restart did not use the tracked code");
  endtask

  logic [7:0] snapshot [32];

  // a restart written while locked searches and calibrates every ratio again
  task automatic case_restart_write();
    int earlier;
    start_cold(2'd2);
    expect_lock("cold start", COLD_CYCLES);
    expect_held("before the restart", 100);
    earlier = calibrations;
    write_register(5'h00, 8'h08);
    expect_restart("restart from the register", SEARCH, STANDBY, COLD_CYCLES);
    if (calibrations - earlier != 3)
      fail($sformatf("restart from the register: %0d calibrations, not 3", calibrations - earlier));
    if (cal_fail) fail("restart from the register: cal_fail set");
    for (int other = 0; other < 3; other++) check_band(2'(other));
  endtask

  task automatic case_registers();
    logic [7:0] again;
    logic [4:0] running;
    start_cold(2'd2);
    expect_lock("cold start", COLD_CYCLES);
    for (int address = 0; address < 32; address++) begin
      read_register(5'(address), again);
      snapshot[address] = again;
    end
    if (snapshot[1] != {3'd0, 3'(LOCKED), 1'b0, 1'b1}) fail($sformatf("status reads %02h while locked", snapshot[1]));

    // unmapped and read-only addresses
    for (int address = 9; address < 32; address++) write_register(5'(address), 8'hff);
    write_register(5'h01, 8'hff);
    write_register(5'h08, 8'h5a);
    for (int address = 0; address < 32; address++) begin
      read_register(5'(address), again);
      if (address != 1 && again != snapshot[address])
        fail($sformatf("register %02h changed from %02h to %02h", address, snapshot[address], again));
      if (address >= 9 && again != 8'h00)
        fail($sformatf("unmapped register %02h reads %02h", address, again));
    end
    if (!locked) fail("registers: lock lost on unmapped writes");

    // pump code of N = 16, whose upper bits are dropped, then the running ratio's one step up
    write_register(5'h05, 8'hf3);
    icp_expected[0] = 3;
    read_register(5'h05, again);
    if (again != 8'h03) fail($sformatf("registers: icp code of N = 16 reads %02h after writing f3", again));
    if (!locked) fail("registers: lock lost on a pump code write");
    write_register(5'h07, 8'(icp_expected[2] + 1));
    icp_expected[2]++;
    wait_cycles(2);
    if (icp != 4'(icp_expected[2])) fail("registers: the running ratio's pump code did not reach icp");
    if (!locked) fail("registers: lock lost on the running ratio's pump code write");

    // band code of the running ratio, used only at the next restart
    running = band;
    write_register(5'h04, {3'd0, running + 5'd1});
    wait_cycles(300);
    if (band != running) fail("registers: running band changed by a write while locked");
    if (!locked) fail("registers: lock lost after the band code write");
    standby_for(50, WAKE);
    if (band != running + 5'd1) fail("registers: the written code was not used at the restart");

    // ratio and standby from the control register
    write_register(5'h00, 8'h11);
    expect_restart("ratio from the register", WAKE, SEARCH, RELOCK_CYCLES);
    if (sel != 2'd1) fail("registers: ratio field of the control register not used");
    write_register(5'h00, 8'h15);
    wait_cycles(5);
    if (run_req || cp_en || locked) fail("registers: standby field of the control register not used");
    write_register(5'h00, 8'h11);
    expect_lock("standby from the register", RELOCK_CYCLES);
  endtask

  task automatic case_mid_search(string event_name);
    start_cold(2'd2);
    wait_cycles(600);
    if (mode != SEARCH) fail($sformatf("mid-search %s: not searching at cycle 600", event_name));
    if (event_name == "standby") begin
      @(negedge ref_clk);
      standby = 1'b1;
      wait_cycles(200);
      @(negedge ref_clk);
      standby = 1'b0;
    end else if (event_name == "rate") begin
      @(negedge ref_clk);
      ratio = 2'd0;
    end else begin
      @(negedge ref_clk);
      #3.7 rst_n = 1'b0;
      #0.5 if (mode != RESET || run_req || cp_en || !preset) fail("mid-search reset: outputs not reset");
      wait_cycles(3);
      #2.9 rst_n = 1'b1;
    end
    expect_lock($sformatf("mid-search %s", event_name), COLD_CYCLES);
    if (cal_fail) fail($sformatf("mid-search %s: cal_fail set", event_name));
    if (sel != ratio) fail($sformatf("mid-search %s: locked at ratio %0d", event_name, divide_of(sel)));
    for (int other = 0; other < 3; other++) check_band(2'(other));
    expect_held($sformatf("mid-search %s", event_name), 200);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) begin
      case_name = "none";
      fail("no +case given");
      finish_case();
    end
    if (!$value$plusargs("clock_tree_ps=%f", clock_tree_ps) || clock_tree_ps < 0.0 || clock_tree_ps > 2000.0)
      fail("no +clock_tree_ps in 0 to 2000 given");
    cycle_limit = 90000;
    if (case_name == "cold_16") case_cold(2'd0);
    else if (case_name == "cold_20") case_cold(2'd1);
    else if (case_name == "cold_24") case_cold(2'd2);
    else if (case_name == "rate_changes") case_rates();
    else if (case_name == "standby_short") case_standby(200, ACQUIRE);
    else if (case_name == "standby_under") case_standby(STANDBY_LIMIT - 1, ACQUIRE);
    else if (case_name == "standby_over") case_standby(STANDBY_LIMIT + 1, WAKE);
    else if (case_name == "ref_jump_5ns") case_ref_jump();
    else if (case_name == "unreachable") case_unreachable();
    else if (case_name == "gain_low") case_gain_low();
    else if (case_name == "drift_vhi") case_drift();
    else if (case_name == "band_slow_4p7") case_band_off(-0.047);
    else if (case_name == "band_fast_4p7") case_band_off(0.047);
    else if (case_name == "rail_high") case_rail(1.8);
    else if (case_name == "rail_low") case_rail(0.0);
    else if (case_name == "slow_fits_24") case_corner(2'd2);
    else if (case_name == "fast_fits_16") case_corner(2'd0);
    else if (case_name == "extracted_tt_20") case_cold(2'd1);
    else if (case_name == "extracted_slow_24") case_cold(2'd2);
    else if (case_name == "extracted_fast_16") case_cold(2'd0);
    else if (case_name == "neighbours") case_nearer(-3.0);
    else if (case_name == "latency_slow") case_nearer(-2.6);
    else if (case_name == "latency_slow_fitted") case_nearer(-2.6);
    else if (case_name == "latency_slow_mirror") case_nearer(2.6);
    else if (case_name == "registers") case_registers();
    else if (case_name == "restart_write") case_restart_write();
    else if (case_name == "mid_search_standby") case_mid_search("standby");
    else if (case_name == "mid_search_rate") case_mid_search("rate");
    else if (case_name == "mid_search_reset") case_mid_search("reset");
    else fail("unknown case");
    if (rst_n) check_registers();
    finish_case();
  end

endmodule
