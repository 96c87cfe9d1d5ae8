`timescale 1ps/1fs
module tb_divider;

  localparam real PERIOD_PS = 20000.0;

  logic ref_clk = 0;
  logic run_req = 0;
  logic [1:0] sel = 2'b00;
  logic [4:0] band = 6;
  logic fb, up, dn, late, vhi, vlo, run;
  real vctrl_v, freq_hz;
  real clamp_v = 0.93;
  real run_time, first_fb, second_fb;

  pll_model dut (.ref_clk, .run_req, .bias_en(1'b1), .bias_start(1'b1), .cp_en(1'b0), .preset(1'b0),
                 .vsel(2'b00), .icp(4'd0), .band, .sel, .locked(1'b0), .fb, .up, .dn, .late, .vhi, .vlo,
                 .vctrl_v, .freq_hz, .run);

  always #(PERIOD_PS / 2) ref_clk = ~ref_clk;

  task automatic wake(input logic [1:0] code, input string name);
    sel = code;
    @(negedge ref_clk) run_req = 1;
    @(posedge run) run_time = $realtime;
    @(posedge fb) first_fb = $realtime;
    @(posedge fb) second_fb = $realtime;
    $display("first_fb_ps_%s = %.3f", name, first_fb - run_time);
    $display("fb_period_ps_%s = %.3f", name, second_fb - first_fb);
    @(negedge ref_clk) run_req = 0;
    repeat (3) @(negedge ref_clk);
  endtask

  // bias settled with bias_start high (0.5 us) well before the first wake
  initial begin
    void'($value$plusargs("clamp_v=%f", clamp_v));
    dut.filter.clamp(clamp_v);
    repeat (1000) @(negedge ref_clk);
    wake(2'b00, "16");
    wake(2'b01, "20");
    wake(2'b10, "24");
    $finish(0);
  end
endmodule
