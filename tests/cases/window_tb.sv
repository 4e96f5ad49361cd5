`timescale 1ps/1fs
// indaq_model's window detector and ring drift input: vctrl set by the filter's preset at each
// +levels value, at +vdd_mv; prints "level V low L high H" a level and "drift F" once, then "done".
module window_tb;
  real vdd;
  real levels[0:7];
  int n;
  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic pready, clk, clkq, lock, cal_fail;

  indaq_model dut (
    .vdd, .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata,
    .clk, .clkq, .lock, .cal_fail, .prdata, .pready
  );

  initial begin
    int mv;
    real f0;
    if (!$value$plusargs("vdd_mv=%d", mv)) $fatal(1, "window_tb: no +vdd_mv");
    vdd = mv / 1000.0;
    levels = '{0.21, 0.24, 0.26, 0.35, 0.44, 0.46, 0.48, 0.50};
    #10;
    for (int k = 0; k < 8; k++) begin
      dut.u_lf.preset(levels[k]);
      #1;
      $display("level %.3f low %0d high %0d", levels[k], dut.vc_low, dut.vc_high);
    end
    f0 = dut.u_ring.hz(5, 0.35);
    dut.u_ring.drift = 1.11;
    $display("drift %.6f", dut.u_ring.hz(5, 0.35) / f0);
    $display("done");
    $finish;
  end
endmodule
