`timescale 1ps/1fs
// quad_monitor: one XOR of two selected clocks, a three-section low-pass, and a clocked comparator
// against the ladder tap (96 + code)/256 x vdd; out is high while en is low
module quad_monitor_rnm #(
  // two poles, ps: the low-pass's 4.9 ns pole and its 1.3 and 0.4 ns poles as one
  parameter real TAU1 = 1700.0,
  parameter real TAU2 = 4900.0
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
  bit idle = 1;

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

  // the filter state lives in one process: split over two, Verilator 5 read the filter
  // differently from Icarus. Idle while en is low, with the filter discharged.
  always @(en or clk or clkq or sel or strobe) begin
    if (en !== 1'b1) begin
      out = 1'b1;
      x1 = 0.0;
      x2 = 0.0;
      u = 0.0;
      idle = 1;
    end else begin
      if (^sel === 1'bx) $fatal(1, "quad_monitor_rnm %m: sel %b outside the table", sel);
      if (idle) t_last = $realtime;
      idle = 0;
      advance();
      u = xor_in();
      if (strobe === 1'b1 && strobe_last === 1'b0) begin
        if (^code === 1'bx) $fatal(1, "quad_monitor_rnm %m: code %b outside the table", code);
        out = x2 > (96.0 + code) / 256.0;
      end
    end
    strobe_last = strobe;
  end
endmodule
