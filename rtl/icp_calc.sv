`timescale 1ps/1fs

// (16 + icp) = round(K / P), P = D * fref_mhz, rounding half up:
//   icp = min(31, max(0, floor((2K + P) / (2P)) - 16)),  K = 1621400
// K sets a 13.5 MHz crossover; the divider is restoring, one quotient bit a cycle.
module icp_calc (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [11:0] d,
  input  logic [4:0]  fref_code,
  output logic        done,
  output logic [4:0]  icp
);

  localparam logic [29:0] K2 = 30'd3242800;
  localparam int QW = 7;

  logic [8:0]    fref_mhz;
  logic [20:0]   p;
  logic [29:0]   num;
  logic [29:0]   den;
  logic [QW-1:0] q;
  logic [QW-1:0] q_next;
  logic [2:0]    bitpos;
  logic          busy;
  logic [29:0]   trial;
  logic          fits;

  assign fref_mhz = 9'd300 + 9'd5 * {4'd0, fref_code};
  assign p        = 21'(d) * 21'(fref_mhz);
  assign trial    = den << bitpos;
  assign fits     = num >= trial;

  always_comb begin
    q_next = q;
    q_next[bitpos] = fits;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      num    <= '0;
      den    <= '0;
      q      <= '0;
      bitpos <= '0;
      busy   <= 1'b0;
      done   <= 1'b0;
      icp    <= 5'd9;
    end else if (start) begin
      num    <= K2 + 30'(p);
      den    <= {8'd0, p, 1'b0};
      q      <= '0;
      bitpos <= 3'(QW - 1);
      busy   <= 1'b1;
      done   <= 1'b0;
    end else if (busy) begin
      if (bitpos == 3'(QW - 1) && (den == '0 || num >= (den << QW))) begin
        // D = 0 or a quotient past 127
        icp  <= 5'd31;
        busy <= 1'b0;
        done <= 1'b1;
      end else begin
        if (fits) num <= num - trial;
        q <= q_next;
        if (bitpos == '0) begin
          icp  <= q_next < 7'd16 ? 5'd0 : q_next > 7'd47 ? 5'd31 : 5'(q_next - 7'd16);
          busy <= 1'b0;
          done <= 1'b1;
        end else begin
          bitpos <= bitpos - 3'd1;
        end
      end
    end
  end

endmodule
