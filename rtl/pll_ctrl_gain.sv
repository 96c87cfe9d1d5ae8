module pll_ctrl_gain #(
  // weighted slip count times pump code at g = 1.15
  parameter int CAL_GAIN = 493
) (
  input  logic signed [9:0] slips,
  output logic [3:0]        code,
  output logic              fail
);

  // CAL_GAIN / slips rounded, counted as the codes k with slips * (k - 1/2) under CAL_GAIN
  logic [4:0] above;

  always_comb begin
    above = '0;
    for (int k = 1; k <= 16; k++)
      if (32'(slips) * (2 * k - 1) < 2 * CAL_GAIN) above = above + 5'd1;
  end

  // a gain too low or too high for codes 1 to 15 keeps the nearest end code
  assign fail = above == 5'd0 || above == 5'd16;
  assign code = above == 5'd0 ? 4'd1 : above == 5'd16 ? 4'd15 : above[3:0];

endmodule
