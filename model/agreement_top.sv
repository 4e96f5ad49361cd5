`timescale 1ps/1fs
// The model's analog blocks closed without the logic, started from a settling run's state:
// band, icp and pfd_en fixed, vctrl and C1 preset, and the first reference edge placed so that
// fb starts the given error late. Prints every ref and fb rising edge after the loop closes.
// Plusargs: +params=FILE +band=B +icp=C +vctrl0=V +e0_ps=E +fref_hz=F +cycles=N
module agreement_top;
  `include "indaq_params.svh"

  logic en = 1'b0;
  logic pfd_en = 1'b0;
  logic ref_clk = 1'b0;
  logic [4:0] band;
  logic [4:0] icp;
  real vdd;
  real vctrl, vctrl_slope, i_cp;
  logic ro, clk, clkq, fb, up, dn;

  ring_vco_rnm u_ring (.en, .vctrl, .vctrl_slope, .band, .ro);
  quad_div_rnm u_quad (.ro, .clk, .clkq);
  fb_div_rnm u_fb (.clk, .fb);
  pfd_rnm u_pfd (.ref_clk, .fb, .en(pfd_en), .up, .dn);
  charge_pump_rnm u_cp (.en, .up, .dn, .icp, .vctrl, .vdd, .i_out(i_cp));
  loop_filter_rnm u_lf (.i_cp, .vdd, .pre(1'b0), .pre_sel(2'b01), .vctrl, .vctrl_slope);

  int b, c, cycles, k;
  real vctrl0, e0_ps, fref_hz, t_ref_ps, t_fb, t_fb_last, t_fb_per, t_pred, t_ref0, t_close;
  bit closed = 0;

  always @(posedge fb) if (closed) $display("fb %.4f", $realtime);
  always @(posedge ref_clk) if (closed) $display("ref %.4f", $realtime);

  initial begin
    params_read(params_path(""));
    vdd = par_vdd;
    if (!$value$plusargs("band=%d", b) || !$value$plusargs("icp=%d", c) ||
        !$value$plusargs("vctrl0=%f", vctrl0) || !$value$plusargs("e0_ps=%f", e0_ps) ||
        !$value$plusargs("fref_hz=%f", fref_hz) || !$value$plusargs("cycles=%d", cycles))
      $fatal(1, "agreement_top: give +params +band +icp +vctrl0 +e0_ps +fref_hz +cycles");
    band = b[4:0];
    icp = c[4:0];
    t_ref_ps = 1e12 / fref_hz;
    if (b < 0 || b > 31 || c < 0 || c > 31 || cycles < 1 || e0_ps * e0_ps >= 0.25 * t_ref_ps * t_ref_ps)
      $fatal(1, "agreement_top: band %0d, icp %0d, cycles %0d or first error %g ps outside range", b, c, cycles, e0_ps);
    #1;
    u_lf.preset(vctrl0);
    en = 1'b1;
    // open loop: fb runs at the preset's frequency; its period gives the closing edge
    repeat (4) @(posedge fb);
    t_fb_last = $realtime;
    @(posedge fb);
    t_fb = $realtime;
    t_fb_per = t_fb - t_fb_last;
    t_pred = t_fb + t_fb_per * $ceil((1.5 * t_ref_ps) / t_fb_per);
    t_ref0 = t_pred - e0_ps;
    t_close = (t_ref0 < t_pred ? t_ref0 : t_pred) - 0.25 * t_ref_ps;
    #(t_close - $realtime);
    closed = 1;
    pfd_en = 1'b1;
    #(t_ref0 - $realtime);
    for (k = 0; k < cycles; k++) begin
      ref_clk = 1'b1;
      #(0.5 * t_ref_ps);
      ref_clk = 1'b0;
      #(t_ref0 + (k + 1) * t_ref_ps - $realtime);
    end
    $display("done %.4f", $realtime);
    $finish;
  end
endmodule
