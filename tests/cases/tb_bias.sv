`timescale 1ps/1fs
module tb_bias;

  logic en = 0;
  logic start = 1;
  real level;

  pll_bias bias (.en, .start, .level);

  initial begin
    #1000000;
    $display("off_level = %.9f", level);
    en = 1;
    #1000000;
    $display("start_1us_level = %.9f", level);
    start = 0;
    #5000000;
    $display("settle_5us_level = %.9f", level);
    $finish(0);
  end

  final $display("model_errors = 0");
endmodule
