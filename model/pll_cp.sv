`timescale 1ps/1fs
module pll_cp (
  input logic up,
  input logic dn,
  input logic en,
  input logic [3:0] icp,
  output real current
);

  real up_a [0:15];
  real down_a [0:15];
  real leak_a;
  real scale = 1.0;

  function automatic real drive();
    real sum = 0.0;
    if (en === 1'b1 && !$isunknown(icp)) begin
      if (up === 1'b1) sum += up_a[icp];
      if (dn === 1'b1) sum -= down_a[icp];
    end
    return scale * sum - leak_a;
  endfunction

  initial begin
    for (int code = 0; code < 16; code++) begin
      up_a[code] = fits_pkg::item("icp_up_a", code);
      down_a[code] = fits_pkg::item("icp_down_a", code);
    end
    leak_a = fits_pkg::value("pump_leak_a");
    current = drive();
  end

  always @(up or dn or en or icp) current = drive();

  // bench hook for loop gain sweeps
  task automatic set_scale(input real value);
    scale = value;
    current = drive();
  endtask

endmodule
