module pll_ctrl_seq #(
  // bias_start spans most of reset, because nbias settles with 0.5 us only while it is high
  parameter int BIAS_START_CYCLES = 256,
  parameter int RESET_CYCLES      = 384,
  parameter int PRESET_CYCLES     = 8,
  parameter int PRESET_LIMIT      = 48,
  parameter int ACQUIRE_CYCLES    = 256,
  // the time the pump's 125 C leakage needs to move vctrl by 30 mV
  parameter int STANDBY_CYCLES    = 1 << 16,
  // inside the taps vctrl lies at most 0.24 V from vcal, and the amplifier slews 0.05 V a cycle
  parameter int WAKE_INSIDE_CYCLES = 5
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        standby,
  input  logic [1:0]  ratio,
  input  logic        restart,
  input  logic [14:0] codes,
  input  logic        up_seen,
  input  logic        dn_seen,
  input  logic        late_seen,
  input  logic        vhi,
  input  logic        vlo,

  output logic        bias_start,
  output logic        run,
  output logic        cp_en,
  output logic        preset,
  output logic [1:0]  vsel,
  output logic [4:0]  band,
  output logic [1:0]  sel,
  output logic        locked,
  output logic        cal_fail,
  output logic [2:0]  state,
  output logic [2:0]  code_we,
  output logic [4:0]  code_wdata,
  output logic [2:0]  icp_we,
  output logic [3:0]  icp_wdata,
  output logic        slips_we,
  output logic [7:0]  slips_wdata,
  output logic        step_faster,
  output logic        step_slower
);

  typedef enum logic [2:0] {
    RESET = 3'd0, SEARCH = 3'd1, ACQUIRE = 3'd2, LOCKED = 3'd3, STANDBY = 3'd4, WAKE = 3'd5
  } mode_t;

  // the pump is enabled after the wake flop has passed run to the ring
  localparam int CP_EN_DELAY = 2;
  // late and the falling-edge samples need their synchronisers flushed before lock is counted
  localparam int COUNT_DELAY = CP_EN_DELAY + 3;

  mode_t       mode;
  logic [15:0] timer;
  logic        standby_long;
  logic [2:0]  pending;
  logic [1:0]  search_ratio;
  logic        retried;
  logic [5:0]  wait_count;
  logic        wake_inside;

  logic        search_start, search_abort, search_busy, search_done, search_fail, search_run;
  logic        search_gain_fail;
  logic [1:0]  search_vsel;
  logic [4:0]  search_band;
  logic        lock_found, lock_lost, lock_enable;
  logic        code_used;
  logic [4:0]  code_of_ratio;
  logic [1:0]  first_pending, next_pending;
  logic [2:0]  remaining;
  logic        wake_preset;

  assign state         = mode;
  assign code_of_ratio = codes[ratio*5 +: 5];
  assign lock_enable   = (mode == ACQUIRE && timer >= 16'(COUNT_DELAY)) || mode == LOCKED;
  assign wake_preset   = standby_long || ratio != sel || code_of_ratio != band;
  assign code_wdata    = search_band;

  assign remaining = pending & ~(3'b001 << search_ratio);

  assign first_pending = pending[0] ? 2'd0 : pending[1] ? 2'd1 : 2'd2;
  assign next_pending  = remaining[0] ? 2'd0 : remaining[1] ? 2'd1 : 2'd2;

  pll_ctrl_search #(
    .PRESET_CYCLES (PRESET_CYCLES),
    .PRESET_LIMIT  (PRESET_LIMIT)
  ) search (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (search_start),
    .abort     (search_abort),
    .up_seen   (up_seen),
    .dn_seen   (dn_seen),
    .outside   (vhi || vlo),
    .busy      (search_busy),
    .done      (search_done),
    .fail      (search_fail),
    .run       (search_run),
    .vsel      (search_vsel),
    .band      (search_band),
    .icp       (icp_wdata),
    .slips     (slips_wdata),
    .gain_fail (search_gain_fail)
  );

  pll_ctrl_lock lock (
    .clk        (clk),
    .rst_n      (rst_n),
    .enable     (lock_enable),
    .late_seen  (late_seen),
    .lock_found (lock_found),
    .lock_lost  (lock_lost)
  );

  pll_ctrl_track track (
    .clk         (clk),
    .rst_n       (rst_n),
    .enable      (mode == LOCKED),
    .vhi         (vhi),
    .vlo         (vlo),
    .code_used   (code_used),
    .step_faster (step_faster),
    .step_slower (step_slower),
    .blocked     ()
  );

  // mode sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mode         <= RESET;
      timer        <= '0;
      standby_long <= 1'b0;
      pending      <= 3'b111;
      search_ratio <= 2'd0;
      retried      <= 1'b0;
      wait_count   <= '0;
      wake_inside  <= 1'b0;
      cal_fail     <= 1'b0;
      search_start <= 1'b0;
      search_abort <= 1'b0;
      code_we      <= '0;
      icp_we       <= '0;
      slips_we     <= 1'b0;
      code_used    <= 1'b0;
      bias_start   <= 1'b1;
      run          <= 1'b0;
      cp_en        <= 1'b0;
      preset       <= 1'b1;
      vsel         <= 2'b00;
      band         <= 5'd16;
      sel          <= 2'd0;
      locked       <= 1'b0;
    end else begin
      search_start <= 1'b0;
      search_abort <= 1'b0;
      code_we      <= '0;
      icp_we       <= '0;
      slips_we     <= 1'b0;
      code_used    <= 1'b0;
      timer        <= timer + 16'd1;
      if (mode != WAKE) wait_count <= '0;

      if (mode != RESET && standby && mode != STANDBY) begin
        mode         <= STANDBY;
        timer        <= '0;
        standby_long <= 1'b0;
        search_abort <= mode == SEARCH;
        run          <= 1'b0;
        cp_en        <= 1'b0;
        preset       <= 1'b0;
        vsel         <= 2'b00;
        locked       <= 1'b0;
      end else if (mode == STANDBY && restart) begin
        pending  <= 3'b111;
        cal_fail <= 1'b0;
        retried  <= 1'b0;
      end else if (mode != RESET && restart) begin
        mode         <= SEARCH;
        pending      <= 3'b111;
        search_ratio <= 2'd0;
        search_start <= 1'b1;
        search_abort <= 1'b0;
        cal_fail     <= 1'b0;
        retried      <= 1'b0;
        run          <= 1'b0;
        cp_en        <= 1'b0;
        preset       <= 1'b1;
        locked       <= 1'b0;
      end else begin
        case (mode)
          RESET: begin
            bias_start <= timer < 16'(BIAS_START_CYCLES - 1);
            if (timer == 16'(RESET_CYCLES - 1)) begin
              mode         <= SEARCH;
              search_ratio <= 2'd0;
              search_start <= 1'b1;
            end
          end

          SEARCH: begin
            run    <= search_run;
            vsel   <= search_vsel;
            band   <= search_band;
            sel    <= search_ratio;
            preset <= 1'b1;
            cp_en  <= 1'b0;
            if (search_done) begin
              code_we[search_ratio] <= 1'b1;
              icp_we[search_ratio]  <= 1'b1;
              slips_we              <= 1'b1;
              cal_fail              <= cal_fail | search_fail | search_gain_fail;
              pending[search_ratio] <= 1'b0;
              if (remaining != 3'b000) begin
                search_ratio <= next_pending;
                search_start <= 1'b1;
              end else begin
                mode  <= WAKE;
                timer <= '0;
              end
            end
          end

          // Preset path: filter to vcal with the ring stopped, then a phase-aligned restart.
          // A preset that starts between the taps is short. One that starts outside waits for
          // vctrl between the taps, up to the same limit as a search step, then counts in full.
          WAKE: begin
            run    <= 1'b0;
            cp_en  <= 1'b0;
            preset <= 1'b1;
            vsel   <= 2'b00;
            sel    <= ratio;
            band   <= code_of_ratio;
            if (wait_count != 6'(PRESET_LIMIT)) wait_count <= wait_count + 6'd1;
            if (wait_count == '0) wake_inside <= !(vhi || vlo);
            if (ratio != sel || ((vhi || vlo) && wait_count != 6'(PRESET_LIMIT))) begin
              timer <= '0;
            end else if (timer >= 16'((wake_inside ? WAKE_INSIDE_CYCLES : PRESET_CYCLES) - 1)) begin
              mode      <= ACQUIRE;
              timer     <= '0;
              run       <= 1'b1;
              preset    <= 1'b0;
              code_used <= 1'b1;
            end
          end

          ACQUIRE: begin
            run    <= 1'b1;
            preset <= 1'b0;
            cp_en  <= timer >= 16'(CP_EN_DELAY - 1);
            if (ratio != sel) begin
              mode  <= WAKE;
              timer <= '0;
              run   <= 1'b0;
              cp_en <= 1'b0;
            end else if (lock_found) begin
              mode    <= LOCKED;
              locked  <= 1'b1;
              retried <= 1'b0;
            end else if (timer == 16'(ACQUIRE_CYCLES - 1)) begin
              if (!retried) begin
                mode         <= SEARCH;
                retried      <= 1'b1;
                pending      <= 3'b001 << sel;
                search_ratio <= sel;
                search_start <= 1'b1;
                run          <= 1'b0;
                cp_en        <= 1'b0;
              end else begin
                cal_fail <= 1'b1;
                timer    <= 16'(COUNT_DELAY);
              end
            end
          end

          LOCKED: begin
            if (ratio != sel) begin
              mode   <= WAKE;
              timer  <= '0;
              run    <= 1'b0;
              cp_en  <= 1'b0;
              locked <= 1'b0;
            end else if (lock_lost) begin
              mode         <= SEARCH;
              locked       <= 1'b0;
              pending      <= 3'b001 << sel;
              search_ratio <= sel;
              search_start <= 1'b1;
              run          <= 1'b0;
              cp_en        <= 1'b0;
            end
          end

          STANDBY: begin
            if (timer == 16'(STANDBY_CYCLES - 1)) begin
              standby_long <= 1'b1;
              timer        <= timer;
            end
            if (!standby) begin
              timer <= '0;
              if (pending != 3'b000) begin
                mode         <= SEARCH;
                search_ratio <= first_pending;
                search_start <= 1'b1;
                preset       <= 1'b1;
              end else if (wake_preset) begin
                mode   <= WAKE;
                preset <= 1'b1;
              end else begin
                mode      <= ACQUIRE;
                run       <= 1'b1;
                code_used <= 1'b1;
              end
            end
          end

          default: mode <= RESET;
        endcase
      end
    end

endmodule
