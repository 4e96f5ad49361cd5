`timescale 1ps/1fs

// mon_seq in the monitor bench's decks through ngspice's d_cosim: ports in the order of the
// deck's d_cosim instance, inputs first; each decision is printed for the bench to read
module mon_seq_cosim (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       mon_out,
  output logic       mon_en,
  output logic [2:0] mon_sel,
  output logic [5:0] mon_code,
  output logic       mon_strobe
);
  logic busy, st_pass, st_fail;
  logic [5:0] code_quad_a, code_quad_b, code_duty_clk, code_duty_clkq;
  logic signed [7:0] quad;

  mon_seq u_seq (
    .clk(ref_clk), .rst_n, .run, .self_test(1'b0), .mon_out,
    .mon_en, .mon_sel, .mon_code, .mon_strobe, .busy,
    .code_quad_a, .code_quad_b, .code_duty_clk, .code_duty_clkq, .quad, .st_pass, .st_fail
  );

  // the decision edge of each step, as mon_seq's STEP state takes it
  always @(posedge ref_clk) begin
    if (u_seq.state == 2'd2 && u_seq.timer == u_seq.STEP_CYCLES - 5'd1)
      $display("mon_seq step t_ps=%0d sel=%b bit=%0d out=%b code=%0d", $time, mon_sel, u_seq.bitpos,
               u_seq.out_sync, u_seq.code_now);
  end

  initial $display("mon_seq timing settle_gate=%0d settle_duty=%0d step=%0d strobe_at=%0d",
                   u_seq.SETTLE_GATE, u_seq.SETTLE_DUTY, u_seq.STEP_CYCLES, u_seq.STROBE_AT);
endmodule
