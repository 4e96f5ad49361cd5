`timescale 1ps/1fs

// indaq_ctrl's calibration on an ideal ring whose 32 bands run at the frequencies of a
// table at the taps 0.3, 0.5 and 0.7 x vdd (+table=FILE, one band a line, Hz); prints
// "gain BAND COUNT LOW D ICP" once the loop closes, or "cal_fail" or "timeout".
module gain_step_tb;
  real f_tap[0:31][0:2];
  real fref;
  int  code;

  logic ref_clk = 1'b0;
  logic rst_n;
  logic clk = 1'b0, clkq = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic       pready, en, pre, pfd_en, mon_en, mon_strobe, lock, cal_fail;
  logic [4:0] band, icp;
  logic [1:0] pre_sel;
  logic [2:0] mon_sel;
  logic [5:0] mon_code;

  indaq_ctrl dut (
    .ref_clk, .rst_n, .clk, .clkq, .mon_out(1'b1), .vc_low(1'b0), .vc_high(1'b0),
    .psel, .penable, .pwrite, .paddr, .pwdata,
    .en, .band, .icp, .pre, .pre_sel, .pfd_en, .mon_en, .mon_sel, .mon_code, .mon_strobe,
    .lock, .cal_fail, .prdata, .pready
  );

  always #(0.5e12 / fref) ref_clk = !ref_clk;

  // Johnson counter on the ring's rising edge
  always begin
    if (en) begin
      #(0.5e12 / f_tap[band][pre_sel == 2'b00 ? 0 : pre_sel == 2'b01 ? 1 : 2]);
      {clk, clkq} = {!clkq, clk};
      #(0.5e12 / f_tap[band][pre_sel == 2'b00 ? 0 : pre_sel == 2'b01 ? 1 : 2]);
    end else #100;
  end

  task automatic apb(input logic wr, input logic [3:0] a, input logic [7:0] d, output logic [7:0] q);
    @(negedge ref_clk);
    psel = 1'b1; pwrite = wr; paddr = a; pwdata = d; penable = 1'b0;
    @(negedge ref_clk);
    penable = 1'b1;
    @(posedge ref_clk);
    q = prdata;
    @(negedge ref_clk);
    psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  initial begin
    string path;
    int fd, got;
    real f0, f1, f2;
    logic [7:0] q, c_lo, c_hi, g_lo, g_hi, b, i;
    if (!$value$plusargs("table=%s", path)) $fatal(1, "gain_step_tb: give +table=FILE");
    if (!$value$plusargs("code=%d", code)) $fatal(1, "gain_step_tb: give +code=N");
    fref = (300.0 + 5.0 * code) * 1e6;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "gain_step_tb: no table %s", path);
    for (int k = 0; k < 32; k++) begin
      got = $fscanf(fd, "%f %f %f\n", f0, f1, f2);
      if (got != 3) $fatal(1, "gain_step_tb: table line %0d unread", k + 1);
      f_tap[k][0] = f0;
      f_tap[k][1] = f1;
      f_tap[k][2] = f2;
    end
    $fclose(fd);
    // an edge from X, so the reset reaches the clk domain's asynchronous flops
    #1 rst_n = 1'b0;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (4) @(posedge ref_clk);
    apb(1'b1, 4'h1, 8'(code), q);
    apb(1'b1, 4'h0, 8'h01, q);
    for (int n = 0; n < 2000; n++) begin
      @(posedge ref_clk);
      if (cal_fail) begin
        $display("cal_fail");
        $finish;
      end
      if (pfd_en) begin
        apb(1'b0, 4'h4, 8'h00, b);
        apb(1'b0, 4'h6, 8'h00, c_lo);
        apb(1'b0, 4'h7, 8'h00, c_hi);
        apb(1'b0, 4'h8, 8'h00, g_lo);
        apb(1'b0, 4'h9, 8'h00, g_hi);
        apb(1'b0, 4'h5, 8'h00, i);
        // the mid count is no register; read inside the logic
        $display("gain %0d %0d %0d %0d %0d %0d", b, {c_hi[3:0], c_lo}, g_hi[7], {g_hi[3:0], g_lo}, i, dut.u_seq.count_mid);
        $finish;
      end
    end
    $display("timeout");
    $finish;
  end
endmodule
