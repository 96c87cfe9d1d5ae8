`timescale 1ps/1fs
module pll_cp_amp (
  input logic [1:0] vsel,
  output real tap_v,
  output real slope
);

  real vdd;

  // vsel1 wins over vsel0, as in the tap decode of the circuit
  function automatic real tap();
    if (vsel[1] === 1'b1) return 0.7 * vdd;
    if (vsel[0] === 1'b1) return 0.3 * vdd;
    return 0.5 * vdd;
  endfunction

  initial begin
    vdd = fits_pkg::value("vdd_v");
    slope = fits_pkg::value("preset_current_a")
          / (fits_pkg::value("filter_c1_f") + fits_pkg::value("filter_c2_f") + fits_pkg::value("idle_c_f"));
    tap_v = tap();
  end

  always @(vsel) tap_v = tap();

endmodule
