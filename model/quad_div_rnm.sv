`timescale 1ps/1fs
// quad_div: reset-free Johnson counter of two flops on the rising ring edge, D1 = QB2, D2 = Q1
module quad_div_rnm #(
  parameter PARAMS = ""
) (
  input logic ro,
  output logic clk,
  output logic clkq
);
  `include "indaq_params.svh"

  real delay_ps;
  logic q1 = 1'b0;
  logic q2 = 1'b0;
  logic ro_last = 1'b1;

  initial begin
    clk = 1'b0;
    clkq = 1'b0;
    params_read(params_path(PARAMS));
    delay_ps = par_quad_delay * 1e12;
  end

  always @(ro) begin
    if (ro === 1'b1 && ro_last === 1'b0) begin
      {q1, q2} = {~q2, q1};
      clk <= #(delay_ps) q1;
      clkq <= #(delay_ps) q2;
    end
    ro_last = ro;
  end
endmodule
