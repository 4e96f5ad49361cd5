`timescale 1ps/1fs

module indaq_ctrl (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       clk,
  input  logic       clkq,
  input  logic       mon_out,
  input  logic       vc_low,
  input  logic       vc_high,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic       en,
  output logic [4:0] band,
  output logic [4:0] icp,
  output logic       pre,
  output logic [1:0] pre_sel,
  output logic       pfd_en,
  output logic       mon_en,
  output logic [2:0] mon_sel,
  output logic [5:0] mon_code,
  output logic       mon_strobe,
  output logic       lock,
  output logic       cal_fail,
  output logic [7:0] prdata,
  output logic       pready
);

  logic        rst_ref_n;
  logic        start, stop, mon_run, self_test;
  logic [4:0]  fref_code;
  logic [3:0]  state_code;
  logic        pre_q, pfd_en_q, lock_q;
  logic        wd_trip, wd_seen, wd_ack;
  logic        ref_tog;
  logic [5:0]  gray;
  logic        fc_start, fc_abort, fc_long, fc_done;
  logic [3:0]  fc_settle;
  logic [11:0] fc_count;
  logic        bs_init, bs_advance, bs_last, bs_done, bs_fail;
  logic [11:0] band_count;
  logic        icp_start, icp_done;
  logic [11:0] gain_d, gain_eff;
  logic        gain_low;
  logic        lock_enable;
  logic        mon_busy, st_pass, st_fail;
  logic [5:0]  code_quad_a, code_quad_b, code_duty_clk, code_duty_clkq;
  logic signed [7:0] quad;
  logic        cal_busy;
  logic [4:0]  bs_band;
  logic        vc_low_s, vc_high_s;
  logic        trk_en, trk_dir, trk_stuck;
  logic [5:0]  trk_steps;

  reset_sync u_rst_ref (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(rst_ref_n));

  always_ff @(posedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) ref_tog <= 1'b0;
    else            ref_tog <= !ref_tog;
  end

  ctrl_regs u_regs (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready,
    .start, .stop, .mon_run, .self_test, .fref_code,
    .lock, .cal_fail, .cal_busy, .mon_busy, .st_pass, .st_fail, .state_code,
    .band, .icp, .band_count, .gain_d, .gain_low,
    .trk_en, .trk_steps, .trk_dir, .trk_stuck,
    .code_quad_a, .code_quad_b, .code_duty_clk, .code_duty_clkq, .quad
  );

  ctrl_seq u_seq (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .start, .stop, .wd_seen,
    .fc_done, .fc_count, .bs_last, .bs_done, .bs_fail, .bs_count(band_count), .icp_done, .lock(lock_q),
    .bs_band, .trk_en, .vc_low(vc_low_s), .vc_high(vc_high_s), .band, .trk_steps, .trk_dir, .trk_stuck,
    .state_code, .busy(cal_busy), .en, .pre(pre_q), .pre_sel, .pfd_en(pfd_en_q), .cal_fail, .wd_ack,
    .fc_start, .fc_abort, .fc_long, .fc_settle, .bs_init, .bs_advance, .icp_start,
    .lock_enable, .gain_d, .gain_eff, .gain_low
  );

  freq_count u_count (
    .ref_clk, .rst_n(rst_ref_n), .clk, .clkq,
    .start(fc_start), .abort(fc_abort), .long_win(fc_long), .settle(fc_settle),
    .done(fc_done), .count(fc_count)
  );

  band_search u_band (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .init(bs_init), .advance(bs_advance), .count(fc_count),
    .band(bs_band), .last(bs_last), .done(bs_done), .fail(bs_fail), .kept_count(band_count)
  );

  icp_calc u_icp (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .start(icp_start), .d(gain_eff), .fref_code, .done(icp_done), .icp
  );

  clk_watch u_watch (
    .clk, .rst_n, .ref_tog, .wd_ack, .gray, .wd_trip
  );

  sync2 u_wd_sync (.clk(ref_clk), .rst_n(rst_ref_n), .d(wd_trip), .q(wd_seen));

  // the window detector is asynchronous to ref_clk
  sync2 u_low_sync (.clk(ref_clk), .rst_n(rst_ref_n), .d(vc_low), .q(vc_low_s));
  sync2 u_high_sync (.clk(ref_clk), .rst_n(rst_ref_n), .d(vc_high), .q(vc_high_s));

  lock_detect u_lock (
    .clk(ref_clk), .rst_n(rst_ref_n), .enable(lock_enable), .gray, .lock(lock_q)
  );

  mon_seq u_mon (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .run(mon_run), .self_test, .mon_out,
    .mon_en, .mon_sel, .mon_code, .mon_strobe,
    .busy(mon_busy), .code_quad_a, .code_quad_b, .code_duty_clk, .code_duty_clkq,
    .quad, .st_pass, .st_fail
  );

  // The watchdog acts from the clk domain, since ref_clk may have stopped.
  assign pfd_en = pfd_en_q && !wd_trip;
  assign pre    = pre_q || wd_trip;
  assign lock   = lock_q && !wd_trip;

endmodule
