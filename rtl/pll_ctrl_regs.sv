module pll_ctrl_regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [4:0]  addr,
  input  logic [7:0]  wdata,
  input  logic        we,
  output logic [7:0]  rdata,

  input  logic        locked,
  input  logic        cal_fail,
  input  logic [2:0]  state,

  input  logic [2:0]  code_we,
  input  logic [4:0]  code_wdata,
  input  logic        step_faster,
  input  logic        step_slower,
  input  logic [2:0]  icp_we,
  input  logic [3:0]  icp_wdata,
  input  logic        slips_we,
  input  logic [7:0]  slips_wdata,

  output logic [1:0]  ctrl_ratio,
  output logic        ctrl_standby,
  output logic        ctrl_ratio_select,
  output logic        restart,
  output logic [14:0] codes,
  output logic [11:0] icp_codes
);

  localparam logic [4:0] ADDR_CONTROL = 5'h00, ADDR_STATUS = 5'h01;
  localparam logic [4:0] ADDR_CODE_FIRST = 5'h02, ADDR_CODE_LAST = 5'h04;
  localparam logic [4:0] ADDR_ICP_FIRST = 5'h05, ADDR_ICP_LAST = 5'h07;
  localparam logic [4:0] ADDR_SLIPS = 5'h08;

  logic       icp_hit, code_hit;
  logic [1:0] icp_index, code_index;
  logic [7:0] slips;

  assign icp_hit    = addr >= ADDR_ICP_FIRST && addr <= ADDR_ICP_LAST;
  assign code_hit   = addr >= ADDR_CODE_FIRST && addr <= ADDR_CODE_LAST;
  assign icp_index  = 2'(addr - ADDR_ICP_FIRST);
  assign code_index = 2'(addr - ADDR_CODE_FIRST);

  // control
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      ctrl_ratio        <= 2'd0;
      ctrl_standby      <= 1'b0;
      ctrl_ratio_select <= 1'b0;
      restart           <= 1'b0;
    end else begin
      restart <= we && addr == ADDR_CONTROL && wdata[3];
      if (we && addr == ADDR_CONTROL) begin
        ctrl_ratio        <= wdata[1:0];
        ctrl_standby      <= wdata[2];
        ctrl_ratio_select <= wdata[4];
      end
    end

  // band codes: a register write wins over search and tracking in the same cycle
  for (genvar ratio = 0; ratio < 3; ratio++) begin : band_code
    logic [4:0] code;
    assign codes[ratio*5 +: 5] = code;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)                                code <= 5'd16;
      else if (we && code_hit && code_index == ratio) code <= wdata[4:0];
      else if (code_we[ratio])                   code <= code_wdata;
      else if (step_faster && code != 5'd0)      code <= code - 5'd1;
      else if (step_slower && code != 5'd31)     code <= code + 5'd1;
  end

  // pump codes from the gain calibration, with the same priority
  for (genvar ratio = 0; ratio < 3; ratio++) begin : pump_code
    logic [3:0] code;
    assign icp_codes[ratio*4 +: 4] = code;

    always_ff @(posedge clk or negedge rst_n)
      if (!rst_n)                                    code <= 4'd8;
      else if (we && icp_hit && icp_index == ratio)  code <= wdata[3:0];
      else if (icp_we[ratio])                        code <= icp_wdata;
  end

  // slip difference of the last calibration, read only
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)        slips <= 8'd0;
    else if (slips_we) slips <= slips_wdata;

  // read port, one cycle of latency
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rdata <= 8'd0;
    else if (addr == ADDR_CONTROL) rdata <= {3'd0, ctrl_ratio_select, 1'b0, ctrl_standby, ctrl_ratio};
    else if (addr == ADDR_STATUS)  rdata <= {3'd0, state, cal_fail, locked};
    else if (code_hit)             rdata <= {3'd0, codes[code_index*5 +: 5]};
    else if (icp_hit)              rdata <= {4'd0, icp_codes[icp_index*4 +: 4]};
    else if (addr == ADDR_SLIPS)   rdata <= slips;
    else                           rdata <= 8'd0;

endmodule
