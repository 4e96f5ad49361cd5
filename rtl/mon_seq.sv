`timescale 1ps/1fs

// Quadrature monitor readings. Every reading goes through the cell's one gate;
// out is 1 when the filtered XOR mean m is above (96 + code)/256 x vdd, and a
// 6-bit successive approximation finds code = floor(256 m) - 96.
//
// With clk high for Di and clkq high for Dq of the clk period T, and clkq's
// rising edge d*T later than a quarter period after clk's:
//   m(000, clk/clkq)  = 1/2 + 2d - (Di - Dq)
//   m(011, clkq/clkb) = 1/2 - 2d + (Di - Dq)
//   m(110, clk alone) = Di,   m(111, clkq alone) = Dq
// so 4d = m(000) - m(011) + 2 (m(110) - m(111)), and the quadrature code
//   quad = (c000 - c011) + 2 (c110 - c111)
// is the rising-edge error in units of 360/1024 degree, positive when clkq is late.
module mon_seq (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  input  logic             self_test,
  input  logic             mon_out,
  output logic             mon_en,
  output logic [2:0]       mon_sel,
  output logic [5:0]       mon_code,
  output logic             mon_strobe,
  output logic             busy,
  output logic [5:0]       code_quad_a,
  output logic [5:0]       code_quad_b,
  output logic [5:0]       code_duty_clk,
  output logic [5:0]       code_duty_clkq,
  output logic signed [7:0] quad,
  output logic             st_pass,
  output logic             st_fail
);

  localparam logic [2:0] SEL_QUAD_A    = 3'b000;
  localparam logic [2:0] SEL_FULL      = 3'b010;
  localparam logic [2:0] SEL_QUAD_B    = 3'b011;
  localparam logic [2:0] SEL_SAME      = 3'b100;
  localparam logic [2:0] SEL_DUTY_CLK  = 3'b110;
  localparam logic [2:0] SEL_DUTY_CLKQ = 3'b111;

  // XOR(clk, clk) is always 0: below every tap
  localparam logic [5:0] ST_SAME_CODE = 6'd0;
  // XOR(clk, clkb) is always 1: mean vdd, above every tap
  localparam logic [5:0] ST_FULL_CODE = 6'd63;
  // XOR(clk, 0) is clk, mean 0.5 x vdd, the tap (96 + 32)/256; +-6 holds duty 50 +-2% and the ladder offset
  localparam logic [5:0] ST_DUTY_CODE = 6'd32;
  localparam logic [5:0] ST_DUTY_TOL  = 6'd6;

  // 60 ns at 400 MHz against the filter's 40.8 ns for a 64 LSB step (quadrature readings) and
  // 45.6 ns for the self-test's 128 LSB step onto clk alone, both at ss with the passives 20% high
  // (make monitor-settle); the first decision comes 2 cycles later
  localparam logic [4:0] SETTLE_GATE = 5'd24;
  localparam logic [4:0] SETTLE_DUTY = 5'd24;
  // ladder settles 2 cycles, strobe 1, comparator output through a synchroniser 2: the
  // decision is on the fifth cycle, the first at which the synchronised output is new
  localparam logic [4:0] STEP_CYCLES = 5'd5;
  localparam logic [4:0] STROBE_AT   = 5'd2;

  typedef enum logic [1:0] {IDLE, SETTLE, STEP} state_t;

  state_t     state;
  logic       testing;
  logic [1:0] reading;
  logic [4:0] timer;
  logic [2:0] bitpos;
  logic [5:0] result;
  logic       out_meta, out_sync;
  logic [5:0] code_same, code_full;
  logic [5:0] code_now;
  logic [2:0] sel_next;
  logic [4:0] settle_next;
  logic       last_reading;
  logic signed [9:0] quad_wide;
  logic [5:0] duty_err;

  function automatic logic [2:0] sel_of(input logic test, input logic [1:0] n);
    if (test) begin
      case (n)
        2'd0:    return SEL_SAME;
        2'd1:    return SEL_FULL;
        default: return SEL_DUTY_CLK;
      endcase
    end else begin
      case (n)
        2'd0:    return SEL_QUAD_A;
        2'd1:    return SEL_QUAD_B;
        2'd2:    return SEL_DUTY_CLK;
        default: return SEL_DUTY_CLKQ;
      endcase
    end
  endfunction

  assign sel_next    = sel_of(testing, reading + 2'd1);
  assign settle_next = sel_next[2:1] == 2'b11 ? SETTLE_DUTY - 5'd1 : SETTLE_GATE - 5'd1;
  assign last_reading = testing ? reading == 2'd2 : reading == 2'd3;
  assign code_now     = out_sync ? result : result & ~(6'd1 << bitpos);
  assign quad_wide    = $signed({4'd0, code_quad_a}) - $signed({4'd0, code_quad_b})
                      + 10'sd2 * ($signed({4'd0, code_duty_clk}) - $signed({4'd0, code_duty_clkq}));
  assign duty_err     = code_duty_clk > ST_DUTY_CODE ? code_duty_clk - ST_DUTY_CODE : ST_DUTY_CODE - code_duty_clk;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      out_meta <= 1'b1;
      out_sync <= 1'b1;
    end else begin
      out_meta <= mon_out;
      out_sync <= out_meta;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= IDLE;
      testing        <= 1'b0;
      reading        <= '0;
      timer          <= '0;
      bitpos         <= '0;
      result         <= '0;
      mon_en         <= 1'b0;
      mon_sel        <= SEL_QUAD_A;
      mon_code       <= '0;
      mon_strobe     <= 1'b0;
      busy           <= 1'b0;
      code_quad_a    <= '0;
      code_quad_b    <= '0;
      code_duty_clk  <= '0;
      code_duty_clkq <= '0;
      code_same      <= '0;
      code_full      <= '0;
      quad           <= '0;
      st_pass        <= 1'b0;
      st_fail        <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          mon_en <= 1'b0;
          if (!busy && (run || self_test)) begin
            testing <= self_test;
            reading <= '0;
            busy    <= 1'b1;
            mon_en  <= 1'b1;
            mon_sel <= self_test ? SEL_SAME : SEL_QUAD_A;
            timer   <= SETTLE_GATE - 5'd1;
            state   <= SETTLE;
            if (self_test) begin
              st_pass <= 1'b0;
              st_fail <= 1'b0;
            end
          end
        end
        SETTLE: begin
          if (timer == '0) begin
            bitpos   <= 3'd5;
            result   <= 6'b100000;
            mon_code <= 6'b100000;
            timer    <= '0;
            state    <= STEP;
          end else begin
            timer <= timer - 5'd1;
          end
        end
        STEP: begin
          timer      <= timer + 5'd1;
          mon_strobe <= timer == STROBE_AT - 5'd1;
          if (timer == STEP_CYCLES - 5'd1) begin
            timer <= '0;
            if (bitpos != '0) begin
              result   <= code_now | (6'd1 << (bitpos - 3'd1));
              mon_code <= code_now | (6'd1 << (bitpos - 3'd1));
              bitpos   <= bitpos - 3'd1;
            end else begin
              result   <= code_now;
              mon_code <= code_now;
              if (testing) begin
                case (reading)
                  2'd0:    code_same     <= code_now;
                  2'd1:    code_full     <= code_now;
                  default: code_duty_clk <= code_now;
                endcase
              end else begin
                case (reading)
                  2'd0:    code_quad_a    <= code_now;
                  2'd1:    code_quad_b    <= code_now;
                  2'd2:    code_duty_clk  <= code_now;
                  default: code_duty_clkq <= code_now;
                endcase
              end
              if (last_reading) begin
                state <= IDLE;
              end else begin
                reading <= reading + 2'd1;
                mon_sel <= sel_next;
                timer   <= settle_next;
                state   <= SETTLE;
              end
            end
          end
        end
        default: state <= IDLE;
      endcase
      // readings above are complete one cycle after the last step
      if (state == IDLE && busy) begin
        busy   <= 1'b0;
        mon_en <= 1'b0;
        if (testing) begin
          st_pass <= code_same == ST_SAME_CODE && code_full == ST_FULL_CODE && duty_err <= ST_DUTY_TOL;
          st_fail <= !(code_same == ST_SAME_CODE && code_full == ST_FULL_CODE && duty_err <= ST_DUTY_TOL);
        end else begin
          quad <= quad_wide > 10'sd127 ? 8'sd127 : quad_wide < -10'sd128 ? -8'sd128 : 8'(quad_wide);
        end
      end
    end
  end

endmodule
