`timescale 1ps/1fs

// drives icp_calc over gain counts and reference codes; prints "icp D CODE ICP" per case
module icp_calc_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic [11:0] d;
  logic [4:0]  fref_code;
  logic        done;
  logic [4:0]  icp;

  icp_calc dut (.clk, .rst_n, .start, .d, .fref_code, .done, .icp);

  always #1250 clk = ~clk;

  int ds[] = '{0, 1, 60, 100, 127, 134, 150, 161, 175, 200, 215, 250, 300, 600, 4095};
  int codes[] = '{0, 5, 10, 15, 20};

  initial begin
    repeat (2) @(posedge clk);
    rst_n <= 1'b1;
    foreach (ds[i]) foreach (codes[j]) begin
      @(posedge clk);
      d <= 12'(ds[i]);
      fref_code <= 5'(codes[j]);
      start <= 1'b1;
      @(posedge clk);
      start <= 1'b0;
      repeat (20) begin
        @(posedge clk);
        if (done) break;
      end
      if (!done) $display("timeout %0d %0d", ds[i], codes[j]);
      else $display("icp %0d %0d %0d", ds[i], codes[j], icp);
    end
    $display("end");
    $finish;
  end
endmodule
