`timescale 1ps/1fs
// quad_monitor: one XOR of two selected clocks, a two-section low-pass, and a clocked comparator
// against the ladder tap (96 + code)/256 x vdd; out is high while en is low
module quad_monitor_rnm #(
  // poles of the two RC sections, ps
  parameter real TAU1 = 1600.0,
  parameter real TAU2 = 3600.0
) (
  input logic en,
  input logic clk,
  input logic clkq,
  input logic [2:0] sel,
  input logic [5:0] code,
  input logic strobe,
  output logic out
);
  // filter states as shares of vdd
  real x1 = 0.0;
  real x2 = 0.0;
  real u = 0.0;
  real t_last = 0.0;
  logic strobe_last = 1'b0;

  function real xor_in();
    logic a, b;
    case (sel)
      3'b000: begin a = clk; b = clkq; end
      3'b001: begin a = clkq; b = clkq; end
      3'b010: begin a = clk; b = ~clk; end
      3'b011: begin a = clkq; b = ~clk; end
      3'b100: begin a = clk; b = clk; end
      3'b101: begin a = clkq; b = clk; end
      3'b110: begin a = clk; b = 1'b0; end
      default: begin a = clkq; b = 1'b0; end
    endcase
    return (a ^ b) === 1'b1 ? 1.0 : 0.0;
  endfunction

  task advance();
    real t, dt, e1, e2, k;
    t = $realtime;
    dt = t - t_last;
    t_last = t;
    if (dt <= 0.0) return;
    e1 = $exp(-dt / TAU1);
    e2 = $exp(-dt / TAU2);
    k = (x1 - u) * TAU1 / (TAU1 - TAU2);
    x2 = u + k * e1 + (x2 - u - k) * e2;
    x1 = u + (x1 - u) * e1;
  endtask

  initial out = 1'b1;

  // idle while en is low, with the filter discharged
  always @(en or clk or clkq or sel) begin
    if (en === 1'b1) begin
      advance();
      if (^sel === 1'bx) $fatal(1, "quad_monitor_rnm %m: sel %b outside the table", sel);
      u = xor_in();
    end
  end

  always @(en) begin
    if (en !== 1'b1) begin
      out = 1'b1;
      x1 = 0.0;
      x2 = 0.0;
      u = 0.0;
    end else t_last = $realtime;
  end

  always @(strobe) begin
    if (strobe === 1'b1 && strobe_last === 1'b0 && en === 1'b1) begin
      if (^code === 1'bx) $fatal(1, "quad_monitor_rnm %m: code %b outside the table", code);
      advance();
      out = x2 > (96.0 + code) / 256.0;
    end
    strobe_last = strobe;
  end
endmodule
