module pll_ctrl_search #(
  parameter int PRESET_CYCLES      = 8,
  // A tap 0.36 V from vcal takes 7.2 cycles at the amplifier's slew, and one from the other tap
  // 14.4. The gain steps allow twice that, so that their counts also start settled at 100 MHz.
  parameter int EDGE_PRESET_CYCLES = 12,
  parameter int GAIN_PRESET_CYCLES = 32,
  parameter int PRESET_LIMIT       = 48,
  parameter int RACE_CYCLES        = 38,
  parameter int SLIP_CYCLES        = 128,
  parameter int HALF_PERIOD_PS     = 10000,
  parameter int WAKE_LATENCY_PS    = 1300,
  parameter int RESET_PULSE_PS     = 200,
  parameter int CAL_GAIN           = 493
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       abort,
  input  logic       up_seen,
  input  logic       dn_seen,
  input  logic       outside,
  output logic       busy,
  output logic       done,
  output logic       fail,
  output logic       run,
  output logic [1:0] vsel,
  output logic [4:0] band,
  output logic [3:0] icp,
  output logic [7:0] slips,
  output logic       gain_fail
);

  localparam logic [5:0] NONE = 6'h3f;
  localparam logic [1:0] VSEL_CAL = 2'b00, VSEL_LOW = 2'b01, VSEL_HIGH = 2'b10;

  // the sample at the falling edge after the wake edge reaches the race count at 4
  localparam int SLIP_FIRST = 4;

  typedef enum logic [1:0] {IDLE, SETTLE, RACE} phase_t;
  typedef enum logic [2:0] {TRIAL, ZERO, EDGE, GAIN_LOW, GAIN_HIGH} step_t;

  phase_t     phase;
  step_t      step;
  logic [2:0] bit_index;
  logic [4:0] prefix;
  logic       kept_any, cleared_any;
  logic [5:0] kept_first, cleared_first;
  logic [7:0] count;
  logic [5:0] settle_count;
  logic [5:0] first;
  logic       first_up;
  logic       gain_step, race_last, preset_done;

  // slip count: dn turning high alone is fb gaining a cycle, up alone fb losing one
  logic              up_alone, dn_alone, up_last, dn_last;
  logic signed [7:0] slip_count, slip_next, slips_low;
  logic signed [8:0] slip_difference;
  logic signed [9:0] slip_weighted;
  logic [3:0]        gain_code;
  logic              gain_out_of_range;

  // race result including this cycle's sample
  logic       hit;
  logic [5:0] first_now;
  logic       slow_now, fast_now;

  assign hit       = first == NONE && (up_seen || dn_seen);
  assign first_now = hit ? count[5:0] : first;
  assign slow_now  = first_now != NONE && (hit ? up_seen : first_up);
  assign fast_now  = first_now != NONE && !slow_now;

  assign busy = phase != IDLE;

  assign gain_step   = step == GAIN_LOW || step == GAIN_HIGH;
  assign race_last   = count == (gain_step ? 8'(SLIP_FIRST + SLIP_CYCLES - 1) : 8'(RACE_CYCLES - 1));
  assign preset_done = count == (gain_step         ? 8'(GAIN_PRESET_CYCLES - 1)
                               : vsel == VSEL_CAL ? 8'(PRESET_CYCLES - 1) : 8'(EDGE_PRESET_CYCLES - 1));

  assign up_alone  = up_seen && !dn_seen;
  assign dn_alone  = dn_seen && !up_seen;
  assign slip_next = count < 8'(SLIP_FIRST) ? slip_count
                   : slip_count + 8'(dn_alone && !dn_last) - 8'(up_alone && !up_last);
  assign slip_difference = {slip_next[7], slip_next} - {slips_low[7], slips_low};

  // The count at vedge_hi weighs three times the one at vedge_lo. A band that locks below vcal,
  // nearer the tuning curve's steepest part, gathers more of its count at vedge_hi, so the sum
  // follows the slope at the lock voltage where the plain difference reads it low.
  assign slip_weighted = 10'(3 * slip_next) - 10'(slips_low);

  pll_ctrl_gain #(.CAL_GAIN(CAL_GAIN)) gain (
    .slips (slip_weighted),
    .code  (gain_code),
    .fail  (gain_out_of_range)
  );

  // Neighbours are compared by error, not by the count of their first hit. The first fb edge
  // trails its reference edge by the wake latency, so a fast band must gather half a period
  // plus the latency before dn is seen, and a slow band half a period less the latency and
  // the detector's reset pulse before up is seen. A hit at count k is the sample of comparison
  // k - 3 for dn (before its reference edge) and k - 4 for up (after it).
  localparam int FAST_WEIGHT = (HALF_PERIOD_PS + WAKE_LATENCY_PS) / 100;
  localparam int SLOW_WEIGHT = (HALF_PERIOD_PS - WAKE_LATENCY_PS - RESET_PULSE_PS) / 100;

  function automatic logic slow_is_nearer(logic [5:0] fast_first, logic [5:0] slow_first);
    logic [7:0] fast_span, slow_span;
    if (fast_first == NONE) return 1'b0;
    if (slow_first == NONE) return 1'b1;
    fast_span = fast_first > 6'd3 ? {1'b0, fast_first, 1'b0} - 8'd7 : 8'd1;
    slow_span = slow_first > 6'd4 ? {1'b0, slow_first, 1'b0} - 8'd9 : 8'd1;
    return 16'(SLOW_WEIGHT) * 16'(fast_span) < 16'(FAST_WEIGHT) * 16'(slow_span);
  endfunction

  // a slow band (up first) clears the trial bit, a fast or close one keeps it
  logic [4:0] next_prefix;
  logic       next_kept_any, next_cleared_any;
  logic [5:0] next_kept_first, next_cleared_first;

  assign next_prefix        = slow_now ? prefix : band;
  assign next_kept_any      = kept_any || !slow_now;
  assign next_cleared_any   = cleared_any || slow_now;
  assign next_kept_first    = slow_now ? kept_first : first_now;
  assign next_cleared_first = slow_now ? first_now : cleared_first;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase         <= IDLE;
      step          <= TRIAL;
      bit_index     <= '0;
      prefix        <= '0;
      kept_any      <= 1'b0;
      cleared_any   <= 1'b0;
      kept_first    <= NONE;
      cleared_first <= NONE;
      count         <= '0;
      settle_count  <= '0;
      first         <= NONE;
      first_up      <= 1'b0;
      done          <= 1'b0;
      fail          <= 1'b0;
      run           <= 1'b0;
      vsel          <= VSEL_CAL;
      band          <= 5'd16;
      up_last       <= 1'b0;
      dn_last       <= 1'b0;
      slip_count    <= '0;
      slips_low     <= '0;
      icp           <= 4'd8;
      slips         <= '0;
      gain_fail     <= 1'b0;
    end else begin
      done <= 1'b0;

      if (abort) begin
        phase <= IDLE;
        run   <= 1'b0;
        vsel  <= VSEL_CAL;
      end else if (start) begin
        phase       <= SETTLE;
        step        <= TRIAL;
        bit_index   <= 3'd4;
        prefix      <= '0;
        kept_any    <= 1'b0;
        cleared_any <= 1'b0;
        count       <= '0;
        settle_count <= '0;
        fail        <= 1'b0;
        gain_fail   <= 1'b0;
        run         <= 1'b0;
        vsel        <= VSEL_CAL;
        band        <= 5'd16;
      end else begin
        case (phase)
          // the preset count starts once vctrl is back between the taps, so that a filter
          // left at a rail is settled too; a window-edge step presets outside them by design
          SETTLE: begin
            if (settle_count != 6'(PRESET_LIMIT)) settle_count <= settle_count + 6'd1;
            if (outside && vsel == VSEL_CAL && settle_count != 6'(PRESET_LIMIT)) begin
              count <= '0;
            end else if (preset_done) begin
              phase        <= RACE;
              count        <= '0;
              settle_count <= '0;
              first        <= NONE;
              run          <= 1'b1;
              up_last      <= 1'b0;
              dn_last      <= 1'b0;
              slip_count   <= '0;
            end else begin
              count <= count + 8'd1;
            end
          end

          RACE: begin
            if (hit) begin
              first    <= count[5:0];
              first_up <= up_seen;
            end
            up_last    <= up_alone;
            dn_last    <= dn_alone;
            slip_count <= slip_next;
            if (!race_last) begin
              count <= count + 8'd1;
            end else begin
              phase <= SETTLE;
              count <= '0;
              run   <= 1'b0;
              vsel  <= VSEL_CAL;

              case (step)
                TRIAL: begin
                  prefix        <= next_prefix;
                  kept_any      <= next_kept_any;
                  cleared_any   <= next_cleared_any;
                  kept_first    <= next_kept_first;
                  cleared_first <= next_cleared_first;

                  if (bit_index != 3'd0) begin
                    bit_index <= bit_index - 3'd1;
                    band      <= next_prefix | (5'd1 << (bit_index - 3'd1));
                  end else if (!next_cleared_any) begin
                    if (next_kept_first != NONE) begin
                      step <= EDGE;
                      vsel <= VSEL_LOW;
                    end else begin
                      step <= GAIN_LOW;
                      vsel <= VSEL_LOW;
                    end
                  end else if (!next_kept_any) begin
                    step <= ZERO;
                    band <= 5'd0;
                  end else begin
                    step <= GAIN_LOW;
                    vsel <= VSEL_LOW;
                    band <= slow_is_nearer(next_kept_first, next_cleared_first) ? next_prefix + 5'd1
                                                                                 : next_prefix;
                  end
                end

                ZERO: begin
                  if (slow_now) begin
                    step <= EDGE;
                    vsel <= VSEL_HIGH;
                  end else begin
                    step <= GAIN_LOW;
                    vsel <= VSEL_LOW;
                    band <= fast_now && slow_is_nearer(first_now, cleared_first) ? 5'd1 : 5'd0;
                  end
                end

                // end code: the sign must hold at the window edge to fail
                EDGE: begin
                  step <= GAIN_LOW;
                  vsel <= VSEL_LOW;
                  fail <= band == 5'd0 ? slow_now : fast_now;
                end

                // gain of the chosen band: slips at vedge_lo, then at vedge_hi
                GAIN_LOW: begin
                  step      <= GAIN_HIGH;
                  vsel      <= VSEL_HIGH;
                  slips_low <= slip_next;
                end

                default: begin
                  phase     <= IDLE;
                  done      <= 1'b1;
                  icp       <= gain_code;
                  gain_fail <= gain_out_of_range;
                  slips     <= slip_difference > 9'sd127  ? 8'sd127
                             : slip_difference < -9'sd128 ? -8'sd128
                             : slip_difference[7:0];
                end
              endcase
            end
          end

          default: ;
        endcase
      end
    end

endmodule
