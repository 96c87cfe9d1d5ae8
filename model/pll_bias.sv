`timescale 1ps/1fs
module pll_bias #(
  parameter real STEP_S = 1e-9
) (
  input logic en,
  input logic start,
  output real level
);

  real settle_s, start_settle_s;
  real target, tau;

  initial begin
    settle_s = fits_pkg::value("bias_settle_us") * 1e-6;
    start_settle_s = fits_pkg::value("bias_start_settle_us") * 1e-6;
    level = 0.0;
    forever begin
      target = (en === 1'b1) ? 1.0 : 0.0;
      if ((target - level) ** 2 < 1e-18) begin
        level = target;
        @(en);
      end else begin
        tau = (start === 1'b1) ? start_settle_s : settle_s;
        #(STEP_S * 1e12);
        level = target + (level - target) * $exp(-STEP_S / tau);
      end
    end
  end

endmodule
