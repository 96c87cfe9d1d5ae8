module pll_ctrl_lock #(
  parameter int LOCK_CYCLES = 16,
  parameter int LOSS_CYCLES = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic late_seen,
  output logic lock_found,
  output logic lock_lost
);

  logic [4:0] quiet_count;
  logic [2:0] late_count;

  // the last cycle of a count acts at once, to keep loss within 8 cycles
  assign lock_found = enable && !late_seen && quiet_count == 5'(LOCK_CYCLES - 1);
  assign lock_lost  = enable && late_seen && late_count == 3'(LOSS_CYCLES - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      quiet_count <= '0;
      late_count  <= '0;
    end else if (!enable) begin
      quiet_count <= '0;
      late_count  <= '0;
    end else if (late_seen) begin
      quiet_count <= '0;
      if (late_count != 3'(LOSS_CYCLES - 1)) late_count <= late_count + 3'd1;
    end else begin
      late_count <= '0;
      if (quiet_count != 5'(LOCK_CYCLES - 1)) quiet_count <= quiet_count + 5'd1;
    end

endmodule
