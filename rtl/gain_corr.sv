`timescale 1ps/1fs

// Gain count corrected towards the ring's gain at the predicted lock point.
// On the lower half the lock point lies (mid - 1024) / (d / 2) of the half window
// below mid, and the V-to-I's gain falls towards 0.20 V, so
//   d_eff = d + d/4 - (mid - 1024),  d/4 rounding down, clamped to 0..4095;
// the upper half's secant is within 7% of the gain at its lock points and passes.
module gain_corr (
  input  logic [11:0] d,
  input  logic [11:0] mid,
  input  logic        low,
  output logic [11:0] d_eff
);

  logic signed [13:0] e;
  logic signed [13:0] v;

  assign e = 14'(mid) - 14'sd1024;
  assign v = 14'(d) + 14'(d >> 2) - e;
  assign d_eff = !low     ? d
               : v < 0    ? 12'd0
               : v > 4095 ? 12'hfff
               : 12'(v);

endmodule
