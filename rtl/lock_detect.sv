`timescale 1ps/1fs

// Lock after four 16-cycle windows of exactly 64 clk periods in a row; then
// hold on the running difference between clk periods and four per reference
// cycle, never cleared while locked, and drop at +-2.
module lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [5:0] gray,
  output logic       lock
);

  localparam logic [9:0] WINDOW_PERIODS = 10'd64;
  localparam logic [2:0] WINDOWS = 3'd4;
  localparam logic signed [7:0] DROP = 8'sd2;

  logic [5:0]        g_meta, g_sync;
  logic [5:0]        bin, bin_prev;
  logic [5:0]        delta;
  logic [3:0]        cycle;
  logic [9:0]        periods;
  logic [9:0]        periods_next;
  logic [2:0]        good;
  logic signed [7:0] diff;
  logic signed [7:0] diff_next;

  always_comb begin
    for (int i = 0; i < 6; i++) bin[i] = ^(g_sync >> i);
  end

  assign delta        = bin - bin_prev;
  assign periods_next = periods + {4'd0, delta};
  assign diff_next    = diff + $signed({2'b00, delta}) - 8'sd4;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g_meta   <= '0;
      g_sync   <= '0;
      bin_prev <= '0;
      cycle    <= '0;
      periods  <= '0;
      good     <= '0;
      diff     <= '0;
      lock     <= 1'b0;
    end else begin
      g_meta   <= gray;
      g_sync   <= g_meta;
      bin_prev <= bin;
      if (!enable) begin
        cycle   <= '0;
        periods <= '0;
        good    <= '0;
        diff    <= '0;
        lock    <= 1'b0;
      end else if (!lock) begin
        cycle   <= cycle + 4'd1;
        periods <= cycle == 4'd15 ? '0 : periods_next;
        if (cycle == 4'd15) begin
          if (periods_next != WINDOW_PERIODS) begin
            good <= '0;
          end else if (good == WINDOWS - 3'd1) begin
            good <= '0;
            diff <= '0;
            lock <= 1'b1;
          end else begin
            good <= good + 3'd1;
          end
        end
      end else begin
        diff <= diff_next;
        if (diff_next >= DROP || diff_next <= -DROP) begin
          cycle   <= '0;
          periods <= '0;
          lock    <= 1'b0;
        end
      end
    end
  end

endmodule
