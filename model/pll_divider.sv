`timescale 1ps/1fs
module pll_divider
  import fits_pkg::fail;
#(
  parameter real RING_DELAY_S = 25e-12
) (
  input logic ring,
  input logic run,
  input logic [1:0] sel,
  output logic fb
);

  real delay_ps;
  int count = 0;
  int ratio;

  function automatic int ratio_of(input logic [1:0] code);
    case (code)
      2'b00: return 16;
      2'b01: return 20;
      2'b10: return 24;
      default: return 0;
    endcase
  endfunction

  initial begin
    delay_ps = (fits_pkg::value("wake_latency_s") - RING_DELAY_S) * 1e12;
    if (delay_ps < 0.0) fail("wake_latency_s is shorter than the ring step");
    fb = 0;
  end

  // the fitted wake latency sits at the output, so the first edge comes N ring periods plus
  // the latency after run rises
  always @(posedge ring or negedge run)
    if (run !== 1'b1) begin
      count = 0;
      fb <= #(delay_ps) 1'b0;
    end else begin
      ratio = ratio_of(sel);
      if (ratio > 0) begin
        count++;
        if (count >= ratio) begin
          count = 0;
          fb <= #(delay_ps) 1'b1;
        end else if (count == ratio / 2) begin
          fb <= #(delay_ps) 1'b0;
        end
      end
    end

endmodule
