`timescale 1ps/1fs
module tb_preset;

  logic ref_clk = 0;
  logic preset = 0;
  logic [1:0] vsel = 2'b00;
  logic fb, up, dn, late, vhi, vlo, run;
  real vctrl_v, freq_hz;

  pll_model dut (.ref_clk, .run_req(1'b0), .bias_en(1'b1), .bias_start(1'b0), .cp_en(1'b0), .preset,
                 .vsel, .icp(4'd6), .band(5'd6), .sel(2'b10), .locked(1'b0), .fb, .up, .dn, .late,
                 .vhi, .vlo, .vctrl_v, .freq_hz, .run);

  always #10000 ref_clk = ~ref_clk;

  // one tap: vctrl part way and at the end, and the comparators there
  task automatic step(input logic [1:0] code, input string name);
    @(negedge ref_clk);
    vsel = code;
    preset = 1;
    #50000;
    $display("%s_50ns_v = %.9f", name, dut.filter.voltage(0));
    $display("%s_50ns_mid_v = %.9f", name, dut.filter.voltage(1));
    #250000;
    $display("%s_300ns_v = %.9f", name, dut.filter.voltage(0));
    @(posedge ref_clk);
    #1;
    $display("%s_vhi = %0d", name, vhi);
    $display("%s_vlo = %0d", name, vlo);
  endtask

  initial begin
    #5000;
    dut.filter.set_voltage(0.9);
    step(2'b01, "edge_low");
    step(2'b00, "vcal");
    step(2'b10, "edge_high");
    step(2'b11, "both");
    @(negedge ref_clk) preset = 0;
    #100000;
    $display("released_v = %.9f", dut.filter.voltage(0));
    $finish(0);
  end
endmodule
