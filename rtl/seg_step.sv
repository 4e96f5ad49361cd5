`timescale 1ps/1fs

// Next state of a counter in the ring clocks' domains, kept as two-bit segments with a flag
// for each segment at its top (all ones) registered beside the count. A segment steps when
// step is high and every lower segment is at its top, so no carry ripples further than two
// bits in one ring period. W is even.
module seg_step #(
  parameter int W = 10
) (
  input  logic [W-1:0]   q,
  input  logic [W/2-1:0] top,
  input  logic           step,
  output logic [W-1:0]   q_next,
  output logic [W/2-1:0] top_next,
  output logic           wrap
);

  localparam int N = W / 2;

  logic [N:0] run;

  assign run[0] = step;
  assign wrap   = run[N];

  for (genvar k = 0; k < N; k++) begin : g_seg
    assign run[k+1]         = run[k] && top[k];
    assign q_next[2*k +: 2] = run[k] ? q[2*k +: 2] + 2'd1 : q[2*k +: 2];
    assign top_next[k]      = &q_next[2*k +: 2];
  end

endmodule
