`timescale 1ns/1ps

module pll_ctrl_reset_tb;

  localparam int OUTPUTS = 11;
  localparam int CYCLES  = 2000;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       standby = 1'b0;
  logic [1:0] ratio = 2'd2;
  logic [4:0] addr = 5'd0;
  logic [7:0] wdata = 8'd0;
  logic       we = 1'b0;
  logic       up = 1'b0, dn = 1'b0, late = 1'b0, vhi = 1'b0, vlo = 1'b0;

  logic [7:0] rdata;
  logic       locked, cal_fail, bias_start, run, cp_en, preset;
  logic [1:0] vsel, sel;
  logic [3:0] icp;
  logic [4:0] band;

  logic                armed = 1'b0;
  logic [OUTPUTS-1:0]  unknown = '0;
  int                  seed = 7;
  string               names [OUTPUTS] = '{"sel", "band", "icp", "vsel", "preset", "cp_en", "run",
                                           "bias_start", "cal_fail", "locked", "rdata"};

  pll_ctrl dut (.*);

  always #10 ref_clk = ~ref_clk;

  function automatic logic [OUTPUTS-1:0] unknown_now();
    unknown_now = {$isunknown(rdata), $isunknown(locked), $isunknown(cal_fail),
                   $isunknown(bias_start), $isunknown(run), $isunknown(cp_en),
                   $isunknown(preset), $isunknown(vsel), $isunknown(icp),
                   $isunknown(band), $isunknown(sel)};
  endfunction

  always @(rdata, locked, cal_fail, bias_start, run, cp_en, preset, vsel, icp, band, sel,
           posedge ref_clk, negedge ref_clk)
    if (armed) #0 unknown |= unknown_now();

  // core outputs and register traffic from a fixed seed
  task automatic traffic(int cycles);
    repeat (cycles) begin
      @(negedge ref_clk);
      {up, dn, late, vhi, vlo} = 5'($urandom(seed));
      seed = seed + 1;
      we    = $urandom(seed) % 4 == 0;
      addr  = 5'($urandom(seed));
      wdata = 8'($urandom(seed)) & 8'hf7;
    end
  endtask

  initial begin
    #3.3 rst_n = 1'b0;
    armed = 1'b1;
    #0.1 unknown |= unknown_now();
    repeat (20) @(posedge ref_clk);
    #4.1 rst_n = 1'b1;
    traffic(CYCLES);

    // asynchronous reset in the middle of a cycle
    #7.7 rst_n = 1'b0;
    #0.1 unknown |= unknown_now();
    #31.9 rst_n = 1'b1;
    traffic(CYCLES / 2);

    for (int index = 0; index < OUTPUTS; index++)
      if (unknown[index]) $display("ERROR reset: %s was unknown", names[index]);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
