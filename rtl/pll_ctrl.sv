module pll_ctrl #(
  // bias_start spans most of reset, because nbias settles with 0.5 us only while it is high
  parameter int BIAS_START_CYCLES = 256,
  parameter int RESET_CYCLES      = 384
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       standby,
  input  logic [1:0] ratio,
  input  logic [4:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  input  logic       up,
  input  logic       dn,
  input  logic       late,
  input  logic       vhi,
  input  logic       vlo,

  output logic       locked,
  output logic       cal_fail,
  output logic       bias_start,
  output logic       run,
  output logic       cp_en,
  output logic       preset,
  output logic [1:0] vsel,
  output logic [3:0] icp,
  output logic [4:0] band,
  output logic [1:0] sel
);

  logic        rst_sync_n;
  logic        up_fall, dn_fall, late_fall;
  logic        up_seen, dn_seen, late_sync, vhi_sync, vlo_sync;
  logic [1:0]  ctrl_ratio, ratio_request, ratio_active;
  logic        ctrl_standby, ctrl_ratio_select, restart;
  logic [14:0] codes;
  logic [2:0]  code_we, icp_we, state;
  logic [4:0]  code_wdata;
  logic [3:0]  icp_wdata;
  logic        slips_we;
  logic [7:0]  slips_wdata;
  logic        step_faster, step_slower;
  logic [11:0] icp_codes;

  pll_ctrl_reset_sync reset_sync (
    .clk        (ref_clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // up and dn are sampled where a locked loop has neither pulse. late is sampled with them,
  // because the lock window clears it shortly after each rising edge and a rising-edge
  // sample behind the clock tree would see it already cleared.
  always_ff @(negedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) {up_fall, dn_fall, late_fall} <= 3'b000;
    else             {up_fall, dn_fall, late_fall} <= {up, dn, late};

  pll_ctrl_sync #(.WIDTH(5)) core_sync (
    .clk   (ref_clk),
    .rst_n (rst_sync_n),
    .in    ({up_fall, dn_fall, late_fall, vhi, vlo}),
    .out   ({up_seen, dn_seen, late_sync, vhi_sync, vlo_sync})
  );

  // ratio 3 is reserved and leaves the running ratio as it is
  assign ratio_request = ctrl_ratio_select ? ctrl_ratio : ratio;

  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n)               ratio_active <= 2'd0;
    else if (ratio_request != 2'd3) ratio_active <= ratio_request;

  pll_ctrl_regs regs (
    .clk               (ref_clk),
    .rst_n             (rst_sync_n),
    .addr              (addr),
    .wdata             (wdata),
    .we                (we),
    .rdata             (rdata),
    .locked            (locked),
    .cal_fail          (cal_fail),
    .state             (state),
    .code_we           (code_we),
    .code_wdata        (code_wdata),
    .step_faster       (step_faster),
    .step_slower       (step_slower),
    .icp_we            (icp_we),
    .icp_wdata         (icp_wdata),
    .slips_we          (slips_we),
    .slips_wdata       (slips_wdata),
    .ctrl_ratio        (ctrl_ratio),
    .ctrl_standby      (ctrl_standby),
    .ctrl_ratio_select (ctrl_ratio_select),
    .restart           (restart),
    .codes             (codes),
    .icp_codes         (icp_codes)
  );

  pll_ctrl_seq #(
    .BIAS_START_CYCLES (BIAS_START_CYCLES),
    .RESET_CYCLES      (RESET_CYCLES)
  ) seq (
    .clk         (ref_clk),
    .rst_n       (rst_sync_n),
    .standby     (standby || ctrl_standby),
    .ratio       (ratio_active),
    .restart     (restart),
    .codes       (codes),
    .up_seen     (up_seen),
    .dn_seen     (dn_seen),
    .late_seen   (late_sync || up_seen || dn_seen),
    .vhi         (vhi_sync),
    .vlo         (vlo_sync),
    .bias_start  (bias_start),
    .run         (run),
    .cp_en       (cp_en),
    .preset      (preset),
    .vsel        (vsel),
    .band        (band),
    .sel         (sel),
    .locked      (locked),
    .cal_fail    (cal_fail),
    .state       (state),
    .code_we     (code_we),
    .code_wdata  (code_wdata),
    .icp_we      (icp_we),
    .icp_wdata   (icp_wdata),
    .slips_we    (slips_we),
    .slips_wdata (slips_wdata),
    .step_faster (step_faster),
    .step_slower (step_slower)
  );

  // pump code of the running ratio
  always_ff @(posedge ref_clk or negedge rst_sync_n)
    if (!rst_sync_n) icp <= 4'd8;
    else             icp <= icp_codes[sel*4 +: 4];

endmodule
