`timescale 1ps/1fs
module pll_pfd (
  input logic ref_clk,
  input logic fb,
  input logic run,
  output logic up,
  output logic dn
);

  real reset_s;
  bit clearing = 0;

  initial begin
    reset_s = fits_pkg::value("pfd_reset_s");
    up = 0;
    dn = 0;
  end

  always @(posedge ref_clk) if (run === 1'b1 && !clearing) up = 1;
  always @(posedge fb) if (run === 1'b1 && !clearing) dn = 1;

  always @(negedge run) begin
    up = 0;
    dn = 0;
  end

  always @(posedge up or posedge dn)
    if (up && dn && !clearing) begin
      clearing = 1;
      #(reset_s * 1e12);
      up = 0;
      dn = 0;
      clearing = 0;
    end

endmodule
