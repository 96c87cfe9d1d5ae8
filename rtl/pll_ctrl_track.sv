module pll_ctrl_track #(
  parameter int HOLD_CYCLES = 64
) (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic vhi,
  input  logic vlo,
  input  logic code_used,
  output logic step_faster,
  output logic step_slower,
  output logic blocked
);

  logic [6:0] hold_count;
  logic       hold_high;
  logic       outside;
  logic       expired;

  assign outside = vhi ^ vlo;
  assign expired = hold_count == 7'(HOLD_CYCLES - 1);

  // one step, then wait until a restart has used the new code
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      hold_count  <= '0;
      hold_high   <= 1'b0;
      blocked     <= 1'b0;
      step_faster <= 1'b0;
      step_slower <= 1'b0;
    end else begin
      step_faster <= 1'b0;
      step_slower <= 1'b0;
      if (code_used) blocked <= 1'b0;

      if (!enable || !outside || hold_high != vhi) begin
        hold_count <= '0;
        hold_high  <= vhi;
      end else if (!expired) begin
        hold_count <= hold_count + 7'd1;
      end else if (!blocked && !code_used) begin
        step_faster <= vhi;
        step_slower <= vlo;
        blocked     <= 1'b1;
        hold_count  <= '0;
      end
    end

endmodule
