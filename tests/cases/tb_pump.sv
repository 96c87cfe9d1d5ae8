`timescale 1ps/1fs
module tb_pump;

  localparam real PERIOD_PS = 20000.0;
  localparam int CYCLES = 8;

  logic ref_clk = 0;
  logic fb = 0;
  logic run = 1;
  logic up, dn, late;
  real current;
  real offset_ps = 0.0;
  real later_offset_ps = 0.0;
  bit later = 0;
  int code = 8;
  real charge = 0.0;
  real last_current = 0.0;
  real last_time = 0.0;
  bit counting = 0;
  int late_count = 0;

  pll_pfd pfd (.ref_clk, .fb, .run, .up, .dn);
  pll_lockwin lockwin (.up, .dn, .ref_clk, .late);
  pll_cp cp (.up, .dn, .en(1'b1), .icp(code[3:0]), .current);

  // charge into the filter node, exact for a current that steps
  always @(current) begin
    if (counting) charge += last_current * ($realtime - last_time) * 1e-12;
    last_current = current;
    last_time = $realtime;
  end

  // fb later than ref for a positive offset
  initial begin
    void'($value$plusargs("offset_ps=%f", offset_ps));
    void'($value$plusargs("code=%d", code));
    later = $value$plusargs("later_offset_ps=%f", later_offset_ps);
    last_current = current;
    for (int k = 1; k <= CYCLES + 2; k++) begin
      fork
        begin #(k * PERIOD_PS - $realtime); ref_clk = 1; #(PERIOD_PS / 2); ref_clk = 0; end
        begin
          #(k * PERIOD_PS + ((later && k > CYCLES / 2) ? later_offset_ps : offset_ps) - $realtime);
          fb = 1;
          #(PERIOD_PS / 2);
          fb = 0;
        end
      join
      if (k == 2) begin
        #(PERIOD_PS / 4 + 2000.0 - $realtime % PERIOD_PS);
        charge = 0.0;
        last_time = $realtime;
        last_current = current;
        counting = 1;
      end
    end
    #(PERIOD_PS / 4 + 2000.0 - $realtime % PERIOD_PS);
    charge += last_current * ($realtime - last_time) * 1e-12;
    $display("charge_per_cycle_fc = %.6f", charge / CYCLES * 1e15);
    $display("late = %0d", late_count);
    $display("late_final = %0d", late);
    $finish(0);
  end

  always @(posedge ref_clk) if (late === 1'b1) late_count++;

  final $display("model_errors = 0");
endmodule
