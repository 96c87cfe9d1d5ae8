`timescale 1ps/1fs
module tb_tristate;

  logic ref_clk = 0;
  logic cp_en = 0;
  logic fb, up, dn, late, vhi, vlo, run;
  real vctrl_v, freq_hz;

  pll_model dut (.ref_clk, .run_req(1'b0), .bias_en(1'b1), .bias_start(1'b0), .cp_en, .preset(1'b0),
                 .vsel(2'b00), .icp(4'd6), .band(5'd6), .sel(2'b10), .locked(1'b0), .fb, .up, .dn, .late,
                 .vhi, .vlo, .vctrl_v, .freq_hz, .run);

  always #10000 ref_clk = ~ref_clk;

  // the pump enabled with the ring stopped
  initial begin
    repeat (4) @(posedge ref_clk);
    cp_en = 1;
    repeat (4) @(posedge ref_clk);
    $finish(0);
  end
endmodule
