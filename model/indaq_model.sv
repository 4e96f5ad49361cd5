`timescale 1ps/1fs
// INDAQ as one real-number module: indaq_ctrl driving the model's analog blocks.
// The ring, pump and delays follow the parameter file, measured at its own vdd; the vdd
// port sets the precharge taps, the rails and the window detector's upper threshold, and the
// ring stops below 90% of the file's vdd.
// PARAMS is untyped: Icarus 13 cannot pass a string-typed parameter down
module indaq_model #(
  parameter PARAMS = "model/indaq_params_tt.txt"
) (
  input real vdd,
  input logic ref_clk,
  input logic rst_n,
  input logic psel,
  input logic penable,
  input logic pwrite,
  input logic [3:0] paddr,
  input logic [7:0] pwdata,
  output logic clk,
  output logic clkq,
  output logic lock,
  output logic cal_fail,
  output logic [7:0] prdata,
  output logic pready
);
  `include "indaq_params.svh"

  logic en, pre, pfd_en, mon_en, mon_strobe, mon_out;
  logic [4:0] band, icp;
  logic [1:0] pre_sel;
  logic [2:0] mon_sel;
  logic [5:0] mon_code;
  logic ro, fb, up, dn;
  logic vdd_ok;
  logic en_a;
  logic vc_low, vc_high;
  real vctrl, vctrl_slope, i_cp;

  initial params_read(params_path(PARAMS));

  assign vdd_ok = par_loaded && vdd >= 0.9 * par_vdd;

  always @(vdd)
    if (par_loaded && vdd > 1.1 * par_vdd) $warning("indaq_model %m: vdd %g V above the parameter file's %g V by more than 10%%", vdd, par_vdd);

  assign en_a = en & vdd_ok;

  // vc_window: both thresholds are ladder taps, so they scale with vdd
  always @(vctrl or vdd) begin
    vc_low = par_loaded && vctrl < par_window_low * vdd / par_vdd;
    vc_high = par_loaded && vctrl > par_window_high * vdd / par_vdd;
  end

  indaq_ctrl u_ctrl (
    .ref_clk, .rst_n, .clk, .clkq, .mon_out, .vc_low, .vc_high,
    .psel, .penable, .pwrite, .paddr, .pwdata,
    .en, .band, .icp, .pre, .pre_sel, .pfd_en, .mon_en, .mon_sel, .mon_code, .mon_strobe,
    .lock, .cal_fail, .prdata, .pready
  );

  ring_vco_rnm #(.PARAMS(PARAMS)) u_ring (.en(en_a), .vctrl, .vctrl_slope, .band, .ro);
  quad_div_rnm #(.PARAMS(PARAMS)) u_quad (.ro, .clk, .clkq);
  fb_div_rnm #(.PARAMS(PARAMS)) u_fb (.clk, .fb);
  pfd_rnm #(.PARAMS(PARAMS)) u_pfd (.ref_clk, .fb, .en(pfd_en), .up, .dn);
  charge_pump_rnm #(.PARAMS(PARAMS)) u_cp (.en(en_a), .up, .dn, .icp, .vctrl, .vdd, .i_out(i_cp));
  loop_filter_rnm #(.PARAMS(PARAMS)) u_lf (.i_cp, .vdd, .pre, .pre_sel, .vctrl, .vctrl_slope);
  quad_monitor_rnm u_mon (.en(mon_en), .clk, .clkq, .sel(mon_sel), .code(mon_code), .strobe(mon_strobe), .out(mon_out));
endmodule
