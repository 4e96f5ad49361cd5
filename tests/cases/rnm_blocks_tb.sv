`timescale 1ps/1fs
// Known answers of the real-number blocks on a given parameter file: +check=NAME prints
// "name = value" lines; +fault=NAME drives a block out of its table to trip its assertion.
module rnm_blocks_tb;
  logic en = 1'b0, pfd_en = 1'b0, pre = 1'b0, ref_clk = 1'b0, fb_in = 1'b0;
  logic [1:0] pre_sel = 2'b01;
  logic [4:0] band = 5'd18, icp = 5'd6;
  logic mon_en = 1'b0, strobe = 1'b0;
  logic [2:0] sel = 3'b000;
  logic [5:0] code = 6'd0;
  real vdd = 0.7;
  real vctrl, vctrl_slope, i_cp;
  logic ro, clk, clkq, fb, up, dn, mon_out;
  logic use_pfd = 1'b0;
  logic up_drv = 1'b0, dn_drv = 1'b0;
  logic up_cp, dn_cp;
  string check, fault;
  real t0, t1, t2, t3;
  int n;

  assign up_cp = use_pfd ? up : up_drv;
  assign dn_cp = use_pfd ? dn : dn_drv;

  ring_vco_rnm u_ring (.en, .vctrl, .vctrl_slope, .band, .ro);
  quad_div_rnm u_quad (.ro, .clk, .clkq);
  fb_div_rnm u_fb (.clk, .fb);
  pfd_rnm u_pfd (.ref_clk, .fb(fb_in), .en(pfd_en), .up, .dn);
  charge_pump_rnm u_cp (.en, .up(up_cp), .dn(dn_cp), .icp, .vctrl, .vdd, .i_out(i_cp));
  loop_filter_rnm u_lf (.i_cp, .vdd, .pre, .pre_sel, .vctrl, .vctrl_slope);
  quad_monitor_rnm u_mon (.en(mon_en), .clk, .clkq, .sel, .code, .strobe, .out(mon_out));

  task automatic settle_to(real v);
    u_lf.preset(v);
    #1;
  endtask

  // the monitor's comparator output for a select and code, 60 ns after the select
  task automatic reading(input logic [2:0] s, input logic [5:0] c, output logic o);
    mon_en = 1'b0;
    #1000;
    sel = s;
    code = c;
    mon_en = 1'b1;
    #60000;
    strobe = 1'b1;
    #200;
    o = mon_out;
    strobe = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("check=%s", check)) check = "";
    if (!$value$plusargs("fault=%s", fault)) fault = "";
    #1;
    vdd = u_lf.par_vdd;
    if (check == "ring") begin
      settle_to(0.35);
      en = 1'b1;
      repeat (10) @(posedge ro);
      t0 = $realtime;
      repeat (200) @(posedge ro);
      $display("ring_hz = %.8g", 200.0 / ($realtime - t0) * 1e12);
      band = 5'd5;
      settle_to(0.5);
      repeat (10) @(posedge ro);
      t0 = $realtime;
      repeat (200) @(posedge ro);
      $display("ring_hz_b5_0v5 = %.8g", 200.0 / ($realtime - t0) * 1e12);
      settle_to(0.425);
      repeat (10) @(posedge ro);
      t0 = $realtime;
      repeat (200) @(posedge ro);
      $display("ring_hz_b5_0v425 = %.8g", 200.0 / ($realtime - t0) * 1e12);
      en = 1'b0;
      #1;
      $display("ro_disabled = %0d", ro);
    end else if (check == "dividers") begin
      settle_to(0.35);
      en = 1'b1;
      repeat (20) @(posedge clk);
      // the ring edge that clocks clk high is the last one before it
      fork
        forever @(posedge ro) t3 = $realtime;
      join_none
      @(posedge clk);
      t1 = $realtime;
      t0 = t3;
      @(posedge clkq);
      t2 = $realtime;
      $display("ro_to_clk_ps = %.6g", t1 - t0);
      $display("clk_to_clkq_ps = %.6g", t2 - t1);
      @(posedge clk);
      $display("clk_period_ps = %.6g", $realtime - t1);
      @(posedge fb);
      t0 = $realtime;
      @(posedge fb);
      $display("fb_period_ps = %.6g", $realtime - t0);
      @(posedge clk);
      t0 = $realtime;
      n = 0;
      while (n < 8) begin
        @(posedge clk or posedge fb);
        if (fb && $realtime - t0 < 200.0) begin
          $display("clk_to_fb_ps = %.6g", $realtime - t0);
          n = 8;
        end else if (clk) t0 = $realtime;
        n++;
      end
    end else if (check == "pfd") begin
      use_pfd = 1'b1;
      en = 1'b1;
      pfd_en = 1'b1;
      settle_to(0.35);
      #1000 ref_clk = 1'b1;
      t0 = $realtime;
      #100 fb_in = 1'b1;
      @(negedge up);
      $display("up_width_ps = %.6g", $realtime - t0);
      #1000 ref_clk = 1'b0;
      fb_in = 1'b0;
      #1000 fb_in = 1'b1;
      t0 = $realtime;
      #50 ref_clk = 1'b1;
      @(negedge dn);
      $display("dn_width_ps = %.6g", $realtime - t0);
    end else if (check == "pump") begin
      en = 1'b1;
      settle_to(0.35);
      up_drv = 1'b1;
      #1000 up_drv = 1'b0;
      #30000 u_lf.sample();
      $display("up_dv = %.8g", u_lf.vctrl - 0.35);
      settle_to(0.35);
      icp = 5'd31;
      dn_drv = 1'b1;
      #200 dn_drv = 1'b0;
      #30000 u_lf.sample();
      $display("dn_dv = %.8g", u_lf.vctrl - 0.35);
      // both on: the difference of the two currents only
      settle_to(0.35);
      up_drv = 1'b1;
      dn_drv = 1'b1;
      #1000 up_drv = 1'b0;
      dn_drv = 1'b0;
      #30000 u_lf.sample();
      $display("both_dv = %.8g", u_lf.vctrl - 0.35);
      // up near the upper rail, where the current rolls off to zero
      settle_to(vdd - 0.01);
      up_drv = 1'b1;
      #200000 u_lf.sample();
      $display("rail_v = %.8g", u_lf.vctrl);
      up_drv = 1'b0;
    end else if (check == "pre") begin
      settle_to(0.35);
      pre_sel = 2'b00;
      pre = 1'b1;
      #2562.5 u_lf.sample();
      $display("pre_one_tau_v = %.8g", u_lf.vctrl);
      #20000 u_lf.sample();
      $display("pre_low_v = %.8g", u_lf.vctrl);
      pre_sel = 2'b01;
      #20000 u_lf.sample();
      $display("pre_mid_v = %.8g", u_lf.vctrl);
      pre_sel = 2'b10;
      #20000 u_lf.sample();
      $display("pre_high_v = %.8g", u_lf.vctrl);
      pre_sel = 2'b11;
      #20000 u_lf.sample();
      $display("pre_high2_v = %.8g", u_lf.vctrl);
      pre = 1'b0;
      #20000 u_lf.sample();
      $display("released_v = %.8g", u_lf.vctrl);
    end else if (check == "monitor") begin
      logic o;
      settle_to(0.35);
      en = 1'b1;
      #10000;
      reading(3'b100, 6'd0, o);
      $display("same_code0 = %0d", o);
      reading(3'b010, 6'd63, o);
      $display("full_code63 = %0d", o);
      reading(3'b110, 6'd28, o);
      $display("duty_code28 = %0d", o);
      reading(3'b110, 6'd36, o);
      $display("duty_code36 = %0d", o);
      reading(3'b000, 6'd28, o);
      $display("quad_code28 = %0d", o);
      reading(3'b000, 6'd36, o);
      $display("quad_code36 = %0d", o);
      mon_en = 1'b0;
      #1;
      $display("disabled_out = %0d", mon_out);
    end else if (fault == "band") begin
      settle_to(0.35);
      en = 1'b1;
      #1000 band = 5'bx0010;
      #1000;
    end else if (fault == "icp") begin
      settle_to(0.35);
      en = 1'b1;
      #1000 icp = 5'bz;
      #1000;
    end else if (fault == "rail") begin
      settle_to(vdd + 0.01);
      #1000;
    end else if (fault == "overlap") begin
      en = 1'b1;
      pfd_en = 1'b1;
      use_pfd = 1'b1;
      force u_pfd.up = 1'b1;
      force u_pfd.dn = 1'b1;
      #1000;
    end else if (fault == "code") begin
      settle_to(0.35);
      en = 1'b1;
      mon_en = 1'b1;
      code = 6'bx;
      #1000 strobe = 1'b1;
      #1000;
    end else $fatal(1, "rnm_blocks_tb: give +check=NAME or +fault=NAME");
    $display("done");
    $finish;
  end
endmodule
