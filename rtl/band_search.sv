`timescale 1ps/1fs

// Five binary steps from band 16, then one count of the neighbouring band.
// Band codes rise in frequency, so a count below target asks for a higher band.
module band_search (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        init,
  input  logic        advance,
  input  logic [11:0] count,
  output logic [4:0]  band,
  output logic        last,
  output logic        done,
  output logic        fail,
  output logic [11:0] kept_count
);

  // 16 reference cycles of 16 ring periods
  localparam logic [11:0] TARGET = 12'd256;
  // 6% of 256 is 15.4 counts
  localparam logic [11:0] TOL = 12'd15;

  logic [2:0]  step;
  logic [4:0]  searched;
  logic [11:0] searched_count;
  logic        slow;
  logic [11:0] err_count, err_searched, err_kept;
  logic [4:0]  mask, bit_next;

  assign slow = count < TARGET;

  assign err_count    = count > TARGET ? count - TARGET : TARGET - count;
  assign err_searched = searched_count > TARGET ? searched_count - TARGET : TARGET - searched_count;
  assign err_kept     = kept_count > TARGET ? kept_count - TARGET : TARGET - kept_count;
  assign last         = step == 3'd5;
  assign mask         = 5'b10000 >> step;
  assign bit_next     = mask >> 1;
  assign fail         = err_kept > TOL;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step           <= '0;
      band           <= 5'd16;
      searched       <= '0;
      searched_count <= '0;
      kept_count     <= '0;
      done           <= 1'b0;
    end else if (init) begin
      step       <= '0;
      band       <= 5'd16;
      kept_count <= '0;
      done       <= 1'b0;
    end else if (advance && !done) begin
      if (step < 3'd4) begin
        band <= (slow ? band : band & ~mask) | bit_next;
        step <= step + 3'd1;
      end else if (step == 3'd4) begin
        searched       <= band;
        searched_count <= count;
        band           <= (slow && band != 5'd31) ? band + 5'd1 : band - 5'd1;
        step           <= 3'd5;
      end else begin
        if (err_count < err_searched) begin
          kept_count <= count;
        end else begin
          band       <= searched;
          kept_count <= searched_count;
        end
        done <= 1'b1;
      end
    end
  end

endmodule
