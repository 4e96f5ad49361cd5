`timescale 1ps/1fs
// Cold start: indaq_model from reset at one reference (+fref_mhz=N) with the matching fref_code,
// until lock, cal_fail or +limit=N reference cycles. Prints one "cold_start ..." line.
module cold_start_tb;
  localparam logic [3:0] A_CTRL = 4'h0;
  localparam logic [3:0] A_FREF = 4'h1;

  real vdd;
  real t_ref;
  int fref_mhz;
  int limit;
  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic pready;
  logic clk, clkq, lock, cal_fail;
  longint cycles = 0;

  indaq_model dut (
    .vdd, .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata,
    .clk, .clkq, .lock, .cal_fail, .prdata, .pready
  );

  initial begin
    if (!$value$plusargs("fref_mhz=%d", fref_mhz)) $fatal(1, "cold_start: no +fref_mhz");
    if (!$value$plusargs("vdd=%f", vdd)) $fatal(1, "cold_start: no +vdd");
    if (!$value$plusargs("limit=%d", limit)) limit = 4000;
    if (fref_mhz < 300 || fref_mhz > 400 || fref_mhz % 5 != 0) $fatal(1, "cold_start: no reference setting for %0d MHz", fref_mhz);
    t_ref = 1.0e6 / fref_mhz;
  end

  always begin
    #(0.5 * t_ref) ref_clk = 1'b1;
    cycles++;
    #(0.5 * t_ref) ref_clk = 1'b0;
  end

  task automatic apb_write(input logic [3:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    {psel, penable, pwrite, paddr, pwdata} = {1'b1, 1'b0, 1'b1, a, d};
    @(negedge ref_clk);
    penable = 1'b1;
    @(negedge ref_clk);
    {psel, penable, pwrite} = '0;
  endtask

  initial begin
    longint start;
    repeat (4) @(posedge ref_clk);
    rst_n = 1'b1;
    start = cycles;
    apb_write(A_FREF, 8'((fref_mhz - 300) / 5));
    apb_write(A_CTRL, 8'h01);
    while (lock !== 1'b1 && cal_fail !== 1'b1 && cycles - start < limit) @(posedge ref_clk);
    $display("cold_start fref_mhz %0d locked %0d cal_fail %0d cycles %0d band %0d icp %0d vctrl %.4f",
             fref_mhz, lock === 1'b1, cal_fail === 1'b1, cycles - start, dut.band, dut.icp, dut.vctrl);
    $finish;
  end
endmodule
