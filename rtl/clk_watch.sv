`timescale 1ps/1fs

// clk-domain half of lock detect and the reference watchdog. Both run on the
// falling edge of clk: in lock the rising clk edges line up with ref_clk, and
// the falling edge keeps the Gray counter's changes an eighth of a reference
// cycle away from the ref_clk sampling edge.
module clk_watch (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       ref_tog,
  input  logic       wd_ack,
  output logic [5:0] gray,
  output logic       wd_trip
);

  // no reference edge in 32 clk cycles: a Johnson counter of 16 flops, which
  // needs no carry, counts them
  localparam int WD_LIMIT = 32;
  localparam int JW       = WD_LIMIT / 2;

  logic          rst_c_n, rst_meta;
  logic [5:0]    bin, bin_next;
  logic [2:0]    bin_top, bin_top_next;
  logic [1:0]    tog_s;
  logic          tog_edge;
  logic [1:0]    ack_s;
  logic [JW-1:0] quiet;
  // WD_LIMIT - 1 edges since the clear (only the top flop set), and WD_LIMIT, where quiet stops
  logic          quiet_last, quiet_end;
  logic          unused_bin_wrap;

  seg_step #(.W(6)) u_bin (
    .q(bin), .top(bin_top), .step(1'b1), .q_next(bin_next), .top_next(bin_top_next),
    .wrap(unused_bin_wrap)
  );

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rst_meta <= 1'b0;
      rst_c_n  <= 1'b0;
    end else begin
      rst_meta <= 1'b1;
      rst_c_n  <= rst_meta;
    end
  end

  always_ff @(negedge clk or negedge rst_c_n) begin
    if (!rst_c_n) begin
      bin        <= '0;
      bin_top    <= '0;
      gray       <= '0;
      tog_s      <= '0;
      tog_edge   <= 1'b0;
      ack_s      <= '0;
      quiet      <= '0;
      quiet_last <= 1'b0;
      quiet_end  <= 1'b0;
      wd_trip    <= 1'b0;
    end else begin
      bin      <= bin_next;
      bin_top  <= bin_top_next;
      gray     <= bin ^ (bin >> 1);
      tog_s    <= {tog_s[0], ref_tog};
      tog_edge <= tog_s[1] != tog_s[0];
      ack_s    <= {ack_s[0], wd_ack};
      if (ack_s[1] || tog_edge) begin
        quiet      <= '0;
        quiet_last <= 1'b0;
        quiet_end  <= 1'b0;
        if (ack_s[1]) wd_trip <= 1'b0;
      end else if (!quiet_end) begin
        quiet      <= {quiet[JW-2:0], !quiet[JW-1]};
        quiet_last <= quiet[JW-2] && !quiet[JW-3];
        quiet_end  <= quiet_last;
        if (quiet_last) wd_trip <= 1'b1;
      end
    end
  end

endmodule
