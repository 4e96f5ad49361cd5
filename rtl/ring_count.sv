`timescale 1ps/1fs

// Counts the edges of ck while the window, synchronised into this domain, is
// high, and holds all ones once the count would wrap. clr comes from a ref_clk
// flop and clears asynchronously, so a stopped clock reads 0; it is released
// while the window is low, when every flop already holds its reset value (no
// recovery hazard).
//
// The count is kept in two-bit segments, each taking the carry of the one
// below from a register, one edge later: no logic path is longer than a
// two-bit increment, which a ring period at the slow corner allows, and the
// count settles within W/2 - 1 edges after the synchronised window falls.
module ring_count #(
  parameter bit NEG = 1'b0,
  parameter int W   = 10
) (
  input  logic         ck,
  input  logic         clr,
  input  logic         win,
  output logic [W-1:0] count
);

  localparam int N = W / 2;

  logic [1:0]   win_s;
  logic [1:0]   win_next;
  logic [W-1:0] q, q_next;
  logic [N-1:0] cin;
  logic [N-1:1] c, c_next;
  logic         full, full_next;

  assign win_next = {win_s[0], win};
  assign cin      = {c, win_s[1]};

  for (genvar k = 0; k < N; k++) begin : g_seg
    assign q_next[2*k +: 2] = q[2*k +: 2] + {1'b0, cin[k]};
    if (k > 0) begin : g_carry
      assign c_next[k] = cin[k-1] && q[2*k-2 +: 2] == 2'b11;
    end
  end

  assign full_next = full || (cin[N-1] && q[W-1 -: 2] == 2'b11);
  assign count     = full ? {W{1'b1}} : q;

  if (NEG) begin : g_fall
    always_ff @(negedge ck or posedge clr) begin
      if (clr) begin
        win_s <= '0;
        q     <= '0;
        c     <= '0;
        full  <= 1'b0;
      end else begin
        win_s <= win_next;
        q     <= q_next;
        c     <= c_next;
        full  <= full_next;
      end
    end
  end else begin : g_rise
    always_ff @(posedge ck or posedge clr) begin
      if (clr) begin
        win_s <= '0;
        q     <= '0;
        c     <= '0;
        full  <= 1'b0;
      end else begin
        win_s <= win_next;
        q     <= q_next;
        c     <= c_next;
        full  <= full_next;
      end
    end
  end

endmodule
