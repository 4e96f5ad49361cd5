`timescale 1ps/1fs

// Ring periods over 16 or 64 reference cycles: four counters on the rising
// and falling edges of clk and clkq, each a quarter of the ring's periods.
module freq_count (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        clk,
  input  logic        clkq,
  input  logic        start,
  input  logic        abort,
  input  logic        long_win,
  input  logic [3:0]  settle,
  output logic        done,
  output logic [11:0] count
);

  localparam int CW = 10;
  // clr needs two cycles; the window opens at the end of settle
  localparam logic [6:0] CLR_CYCLES = 7'd2;
  // The counters stop within three clk periods of the window's end and their
  // carries settle within four more, so six reference cycles leave them still
  // before the sum while clk is above 0.5 GHz (the ring's floor keeps it above
  // 2 GHz).
  localparam logic [6:0] DRAIN_CYCLES = 7'd6;

  typedef enum logic [1:0] {IDLE, SETTLE, WINDOW, DRAIN} state_t;

  state_t        state;
  logic [6:0]    timer;
  logic          clr;
  logic          win;
  logic [CW-1:0] n_clk_r, n_clk_f, n_clkq_r, n_clkq_f;

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      timer <= '0;
      clr   <= 1'b1;
      win   <= 1'b0;
      done  <= 1'b0;
      count <= '0;
    end else if (abort) begin
      state <= IDLE;
      clr   <= 1'b1;
      win   <= 1'b0;
      done  <= 1'b0;
    end else begin
      done <= 1'b0;
      case (state)
        IDLE: if (start) begin
          state <= SETTLE;
          timer <= {3'd0, settle} - 7'd1;
          clr   <= 1'b1;
        end
        SETTLE: begin
          if (timer == {3'd0, settle} - CLR_CYCLES) clr <= 1'b0;
          if (timer == '0) begin
            state <= WINDOW;
            timer <= long_win ? 7'd63 : 7'd15;
            win   <= 1'b1;
          end else begin
            timer <= timer - 7'd1;
          end
        end
        WINDOW: begin
          if (timer == '0) begin
            state <= DRAIN;
            timer <= DRAIN_CYCLES - 7'd1;
            win   <= 1'b0;
          end else begin
            timer <= timer - 7'd1;
          end
        end
        DRAIN: begin
          if (timer == '0) begin
            state <= IDLE;
            // still counters: a multicycle path from the clk domains
            count <= {2'b00, n_clk_r} + {2'b00, n_clk_f} + {2'b00, n_clkq_r} + {2'b00, n_clkq_f};
            done  <= 1'b1;
            clr   <= 1'b1;
          end else begin
            timer <= timer - 7'd1;
          end
        end
        default: state <= IDLE;
      endcase
    end
  end

  ring_count #(.NEG(1'b0), .W(CW)) u_clk_r  (.ck(clk),  .clr(clr), .win(win), .count(n_clk_r));
  ring_count #(.NEG(1'b1), .W(CW)) u_clk_f  (.ck(clk),  .clr(clr), .win(win), .count(n_clk_f));
  ring_count #(.NEG(1'b0), .W(CW)) u_clkq_r (.ck(clkq), .clr(clr), .win(win), .count(n_clkq_r));
  ring_count #(.NEG(1'b1), .W(CW)) u_clkq_f (.ck(clkq), .clr(clr), .win(win), .count(n_clkq_f));

endmodule
