`timescale 1ps/1fs

// Every gain count 0..4095 at every fref_code 0..20 through icp_calc; prints
// "d fref_code icp" lines for the rule's test.
module icp_calc_tb;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       done;
  logic [11:0] d = '0;
  logic [4:0] code = '0;
  logic [4:0] icp;

  icp_calc dut (.clk, .rst_n, .start, .d, .fref_code(code), .done, .icp);

  always #1250 clk = !clk;

  initial begin
    #1 rst_n = 1'b0;
    @(negedge clk);
    rst_n = 1'b1;
    for (int c = 0; c <= 20; c++) begin
      for (int n = 0; n < 4096; n++) begin
        @(negedge clk);
        d = 12'(n);
        code = 5'(c);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (!done) @(negedge clk);
        $display("%0d %0d %0d", n, c, icp);
      end
    end
    $display("icp sweep complete");
    $finish;
  end

endmodule
