`timescale 1ps/1fs

// band_search on counts read from a file, one search a line:
//   id, the 32 bands' counts at mid control, then the error added to each of the six counts.
// Prints "case id band kept_count fail b0 b1 b2 b3 b4 b5" with the band counted at each step,
// then "end"; "error" lines and no "end" on a short, garbled or unfinished case.
module band_cover_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        init = 1'b0;
  logic        advance = 1'b0;
  logic [11:0] count = '0;
  logic [4:0]  band;
  logic        last, done, fail;
  logic [11:0] kept_count;

  band_search dut (
    .clk, .rst_n, .init, .advance, .count,
    .band, .last, .done, .fail, .kept_count
  );

  always #1000 clk = ~clk;

  integer fd, got, id, k, s, c;
  integer counts [0:31];
  integer err [0:5];
  integer seen [0:5];
  string  path;

  task automatic bad(input string what);
    $display("error: %s", what);
    $finish;
  endtask

  initial begin
    if (!$value$plusargs("cases=%s", path)) bad("no +cases=FILE");
    fd = $fopen(path, "r");
    if (fd == 0) bad({"cannot open ", path});
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    forever begin
      got = $fscanf(fd, "%d", id);
      if (got != 1) begin
        if ($feof(fd)) break;
        bad("case id unread");
      end
      for (k = 0; k < 32; k++) begin
        got = $fscanf(fd, "%d", counts[k]);
        if (got != 1 || $isunknown(counts[k]) || counts[k] < 0 || counts[k] > 4095) bad($sformatf("case %0d: count %0d unread", id, k));
      end
      for (s = 0; s < 6; s++) begin
        got = $fscanf(fd, "%d", err[s]);
        if (got != 1 || $isunknown(err[s]) || err[s] < -64 || err[s] > 64) bad($sformatf("case %0d: error %0d unread", id, s));
      end
      @(negedge clk) init = 1'b1;
      @(negedge clk) init = 1'b0;
      for (s = 0; s < 6; s++) begin
        if (done) bad($sformatf("case %0d: done after %0d counts", id, s));
        seen[s] = band;
        c = counts[band] + err[s];
        count = c < 0 ? 12'd0 : (c > 4095 ? 12'd4095 : c[11:0]);
        advance = 1'b1;
        @(negedge clk) advance = 1'b0;
      end
      @(negedge clk);
      if (!done) bad($sformatf("case %0d: not done after six counts", id));
      $display("case %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", id, band, kept_count, fail,
               seen[0], seen[1], seen[2], seen[3], seen[4], seen[5]);
    end
    $display("end");
    $finish;
  end

endmodule
