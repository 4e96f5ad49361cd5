`timescale 1ps/1fs

// drives gain_corr over gain counts, mid counts and both halves; prints "corr D MID LOW D_EFF" per case
module gain_corr_tb;
  logic [11:0] d, mid, d_eff;
  logic        low;

  gain_corr dut (.d, .mid, .low, .d_eff);

  int ds[] = '{0, 3, 134, 150, 176, 201, 248, 1000, 4095};
  int mids[] = '{0, 900, 1000, 1023, 1024, 1025, 1100, 1163, 2000, 4095};

  initial begin
    foreach (ds[i]) foreach (mids[j]) for (int l = 0; l < 2; l++) begin
      d = 12'(ds[i]);
      mid = 12'(mids[j]);
      low = l[0];
      #1;
      $display("corr %0d %0d %0d %0d", ds[i], mids[j], l, d_eff);
    end
    $display("end");
    $finish;
  end
endmodule
