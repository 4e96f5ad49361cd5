`timescale 1ps/1fs

// Outputs of indaq_ctrl that are X or Z, sampled at every falling ref_clk edge
// from the second reference cycle of reset to 256 cycles after its release,
// with a calibration started 16 cycles after release. Prints one line per
// unknown output bit and the count.
module reset_tb;

  localparam int RESET_CYCLES = 8;
  localparam int RUN_CYCLES   = 256;
  localparam int START_AT     = 16;
  localparam int NOUT         = 37;

  logic ref_clk = 1'b0;
  logic clk = 1'b0, clkq = 1'b0;
  logic rst_n;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;

  logic       en, pre, pfd_en, mon_en, mon_strobe, lock, cal_fail, pready;
  logic [4:0] band, icp;
  logic [1:0] pre_sel;
  logic [2:0] mon_sel;
  logic [5:0] mon_code;
  logic [7:0] prdata;
  logic [NOUT-1:0] outs;
  logic [NOUT-1:0] seen = '0;
  int   samples = 0;

  indaq_ctrl dut (
    .ref_clk, .rst_n, .clk, .clkq, .mon_out(1'b1), .vc_low(1'b0), .vc_high(1'b0),
    .psel, .penable, .pwrite, .paddr, .pwdata,
    .en, .band, .icp, .pre, .pre_sel, .pfd_en, .mon_en, .mon_sel, .mon_code, .mon_strobe,
    .lock, .cal_fail, .prdata, .pready
  );

  // 400 MHz reference, clk and clkq at 1.6 GHz, 90 degrees apart
  always #1250 ref_clk = !ref_clk;
  always #312.5 clk = !clk;
  initial begin
    #156.25;
    forever #312.5 clkq = !clkq;
  end

  assign outs = {en, band, icp, pre, pre_sel, pfd_en, mon_en, mon_sel, mon_code, mon_strobe,
                 lock, cal_fail, prdata, pready};

  function automatic string bit_name(input int i);
    string names[NOUT];
    int k = NOUT - 1;
    names[k--] = "en";
    for (int j = 4; j >= 0; j--) names[k--] = $sformatf("band[%0d]", j);
    for (int j = 4; j >= 0; j--) names[k--] = $sformatf("icp[%0d]", j);
    names[k--] = "pre";
    for (int j = 1; j >= 0; j--) names[k--] = $sformatf("pre_sel[%0d]", j);
    names[k--] = "pfd_en";
    names[k--] = "mon_en";
    for (int j = 2; j >= 0; j--) names[k--] = $sformatf("mon_sel[%0d]", j);
    for (int j = 5; j >= 0; j--) names[k--] = $sformatf("mon_code[%0d]", j);
    names[k--] = "mon_strobe";
    names[k--] = "lock";
    names[k--] = "cal_fail";
    for (int j = 7; j >= 0; j--) names[k--] = $sformatf("prdata[%0d]", j);
    names[k] = "pready";
    return names[i];
  endfunction

  task automatic sample();
    for (int i = 0; i < NOUT; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) seen[i] = 1'b1;
    samples++;
  endtask

  task automatic apb_write(input logic [3:0] a, input logic [7:0] d);
    @(posedge ref_clk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= a; pwdata <= d;
    @(posedge ref_clk);
    penable <= 1'b1;
    @(posedge ref_clk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  initial begin
    if ($bits({en, band, icp, pre, pre_sel, pfd_en, mon_en, mon_sel, mon_code, mon_strobe,
               lock, cal_fail, prdata, pready}) != NOUT) $fatal(1, "output list and NOUT differ");
    #1 rst_n = 1'b0;
    @(negedge ref_clk);
    repeat (RESET_CYCLES) begin
      @(negedge ref_clk);
      sample();
    end
    rst_n = 1'b1;
    repeat (RUN_CYCLES) begin
      @(negedge ref_clk);
      sample();
    end
    for (int i = NOUT - 1; i >= 0; i--) if (seen[i]) $display("unknown %s", bit_name(i));
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", $countones(seen));
    $display("reset test complete");
    $finish;
  end

  // calibration started, then a read every 8 cycles puts prdata under test
  initial begin
    @(posedge rst_n);
    repeat (START_AT) @(posedge ref_clk);
    apb_write(4'h1, 8'd20);
    apb_write(4'h0, 8'h01);
    forever begin
      repeat (5) @(posedge ref_clk);
      @(posedge ref_clk);
      psel <= 1'b1; pwrite <= 1'b0; paddr <= paddr + 4'd1;
      @(posedge ref_clk);
      penable <= 1'b1;
      @(posedge ref_clk);
      psel <= 1'b0; penable <= 1'b0;
    end
  end

endmodule
