`timescale 1ps/1fs
// fb_div: reset-free Johnson counter of two flops on the rising clk edge, fb = clk / 4
module fb_div_rnm #(
  parameter PARAMS = ""
) (
  input logic clk,
  output logic fb
);
  `include "indaq_params.svh"

  real delay_ps;
  logic q1 = 1'b0;
  logic q2 = 1'b0;
  logic clk_last = 1'b0;

  initial begin
    fb = 1'b0;
    params_read(params_path(PARAMS));
    delay_ps = par_fb_delay * 1e12;
  end

  always @(clk) begin
    if (clk === 1'b1 && clk_last === 1'b0) begin
      {q1, q2} = {~q2, q1};
      fb <= #(delay_ps) q1;
    end
    clk_last = clk;
  end
endmodule
