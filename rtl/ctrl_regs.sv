`timescale 1ps/1fs

// APB-lite registers on ref_clk, no wait states. prdata is taken in the setup
// phase and held through the access phase.
module ctrl_regs (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             psel,
  input  logic             penable,
  input  logic             pwrite,
  input  logic [3:0]       paddr,
  input  logic [7:0]       pwdata,
  output logic [7:0]       prdata,
  output logic             pready,
  output logic             start,
  output logic             stop,
  output logic             mon_run,
  output logic             self_test,
  output logic [4:0]       fref_code,
  output logic             trk_en,
  input  logic             lock,
  input  logic             cal_fail,
  input  logic             cal_busy,
  input  logic             mon_busy,
  input  logic             st_pass,
  input  logic             st_fail,
  input  logic [3:0]       state_code,
  input  logic [4:0]       band,
  input  logic [4:0]       icp,
  input  logic [11:0]      band_count,
  input  logic [11:0]      gain_d,
  input  logic             gain_low,
  input  logic [5:0]       trk_steps,
  input  logic             trk_dir,
  input  logic             trk_stuck,
  input  logic [5:0]       code_quad_a,
  input  logic [5:0]       code_quad_b,
  input  logic [5:0]       code_duty_clk,
  input  logic [5:0]       code_duty_clkq,
  input  logic signed [7:0] quad
);

  localparam logic [3:0] A_CTRL       = 4'h0;
  localparam logic [3:0] A_FREF       = 4'h1;
  localparam logic [3:0] A_STATUS     = 4'h2;
  localparam logic [3:0] A_STATE      = 4'h3;
  localparam logic [3:0] A_BAND       = 4'h4;
  localparam logic [3:0] A_ICP        = 4'h5;
  localparam logic [3:0] A_COUNT_LO   = 4'h6;
  localparam logic [3:0] A_COUNT_HI   = 4'h7;
  localparam logic [3:0] A_GAIN_LO    = 4'h8;
  localparam logic [3:0] A_GAIN_HI    = 4'h9;
  localparam logic [3:0] A_MON_QA     = 4'hA;
  localparam logic [3:0] A_MON_QB     = 4'hB;
  localparam logic [3:0] A_MON_DCLK   = 4'hC;
  localparam logic [3:0] A_MON_DCLKQ  = 4'hD;
  localparam logic [3:0] A_MON_QUAD   = 4'hE;
  localparam logic [3:0] A_TRACK      = 4'hF;

  // 400 MHz
  localparam logic [4:0] FREF_RESET = 5'd20;
  localparam logic [4:0] FREF_MAX   = 5'd20;

  logic       wr;
  logic       rd;
  logic [7:0] rd_mux;
  logic [7:0] count_lo, count_hi, gain_lo, gain_hi;
  logic       unused_pwdata;

  assign pready = 1'b1;
  assign wr     = psel && penable && pwrite;
  assign rd     = psel && !penable && !pwrite;

  assign count_lo = band_count[7:0];
  assign count_hi = {4'h0, band_count[11:8]};
  assign gain_lo  = gain_d[7:0];
  assign gain_hi  = {gain_low, 3'b000, gain_d[11:8]};

  // reserved bits
  assign unused_pwdata = ^pwdata[7:5];

  always_comb begin
    case (paddr)
      A_STATUS:    rd_mux = {1'b0, trk_stuck, st_fail, st_pass, mon_busy, cal_busy, cal_fail, lock};
      A_FREF:      rd_mux = {3'b000, fref_code};
      A_STATE:     rd_mux = {4'h0, state_code};
      A_BAND:      rd_mux = {3'b000, band};
      A_ICP:       rd_mux = {3'b000, icp};
      A_COUNT_LO:  rd_mux = count_lo;
      A_COUNT_HI:  rd_mux = count_hi;
      A_GAIN_LO:   rd_mux = gain_lo;
      A_GAIN_HI:   rd_mux = gain_hi;
      A_MON_QA:    rd_mux = {2'b00, code_quad_a};
      A_MON_QB:    rd_mux = {2'b00, code_quad_b};
      A_MON_DCLK:  rd_mux = {2'b00, code_duty_clk};
      A_MON_DCLKQ: rd_mux = {2'b00, code_duty_clkq};
      A_MON_QUAD:  rd_mux = quad;
      A_TRACK:     rd_mux = {trk_steps, trk_dir, trk_en};
      default:     rd_mux = 8'h00;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      prdata    <= '0;
      fref_code <= FREF_RESET;
      start     <= 1'b0;
      stop      <= 1'b0;
      mon_run   <= 1'b0;
      self_test <= 1'b0;
      trk_en    <= 1'b1;
    end else begin
      start     <= wr && paddr == A_CTRL && pwdata[0];
      stop      <= wr && paddr == A_CTRL && pwdata[1];
      mon_run   <= wr && paddr == A_CTRL && pwdata[2];
      self_test <= wr && paddr == A_CTRL && pwdata[3];
      if (wr && paddr == A_TRACK) trk_en <= pwdata[0];
      if (wr && paddr == A_FREF) fref_code <= pwdata[4:0] > FREF_MAX ? FREF_MAX : pwdata[4:0];
      if (rd) prdata <= rd_mux;
    end
  end

endmodule
