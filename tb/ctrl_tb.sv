`timescale 1ps/1fs

// Self-checking bench of indaq_ctrl with ideal clocks: a ring of 32 bands
// whose frequency follows the precharge tap, an ideal loop once pfd_en is
// high, and a monitor whose comparator sees the exact XOR mean.
module ctrl_tb;

  real ring_f0   = 3.0e9;   // band 0 at 0.5 x vdd
  real band_step = 1.045;
  real kv_rel    = 0.6;     // Kvco/f per volt
  real vdd       = 0.7;
  real fref      = 400.0e6;
  real duty_i    = 0.5;
  real duty_q    = 0.5;
  real skew      = 0.0;     // clkq rising edge beyond a quarter period, share of the period
  real loop_off  = 40.0;    // ps, clk rise after ref
  real seam      = 1.0;     // bands from seam_at up against the uniform steps
  int  seam_at   = 16;

  logic ref_clk = 1'b0;
  logic rst_n;
  logic ref_run = 1'b1;
  logic slip = 1'b0;
  logic clk_r = 1'b0, clkq_r = 1'b0;
  logic clk_c = 1'b0, clkq_c = 1'b0;
  logic clk, clkq;
  logic closed;

  logic       psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic       pready;
  logic       en, pre, pfd_en, mon_en, mon_strobe, lock, cal_fail;
  logic [4:0] band, icp;
  logic [1:0] pre_sel;
  logic [2:0] mon_sel;
  logic [5:0] mon_code;
  logic       mon_out;
  logic       stuck = 1'b0;
  logic       vc_low = 1'b0, vc_high = 1'b0;

  int failures = 0;
  int cases = 0;
  bit seen_low = 1'b0;
  bit seen_high = 1'b0;

  indaq_ctrl dut (
    .ref_clk, .rst_n, .clk, .clkq, .mon_out, .vc_low, .vc_high,
    .psel, .penable, .pwrite, .paddr, .pwdata,
    .en, .band, .icp, .pre, .pre_sel, .pfd_en, .mon_en, .mon_sel, .mon_code, .mon_strobe,
    .lock, .cal_fail, .prdata, .pready
  );

  // reference
  always begin
    #(0.5e12 / fref);
    if (ref_run) ref_clk = !ref_clk;
  end

  function automatic real tap(input logic [1:0] sel);
    return sel == 2'b00 ? 0.3 : sel == 2'b01 ? 0.5 : 0.7;
  endfunction

  function automatic real ring_hz(input int b, input real v_rel);
    return ring_f0 * (band_step ** b) * (b >= seam_at ? seam : 1.0) * (1.0 + kv_rel * vdd * (v_rel - 0.5));
  endfunction

  assign closed = pfd_en && !slip && ref_run;
  assign clk  = closed ? clk_c : clk_r;
  assign clkq = closed ? clkq_c : clkq_r;

  // free ring: Johnson counter on the ring's rising edge
  always begin
    if (en) begin
      #(1.0e12 / ring_hz(band, tap(pre_sel)) * (slip ? 1.01 : 1.0) / 2.0);
      {clk_r, clkq_r} = {!clkq_r, clk_r};
      #(1.0e12 / ring_hz(band, tap(pre_sel)) * (slip ? 1.01 : 1.0) / 2.0);
    end else begin
      {clk_r, clkq_r} = 2'b00;
      #100;
    end
  end

  // ideal loop: clk and clkq built on each reference edge
  always @(posedge ref_clk) begin
    real tc;
    tc = 0.25e12 / fref;
    #(loop_off);
    for (int k = 0; k < 4; k++) begin
      clk_c = 1'b1;
      #(duty_i * tc);
      clk_c = 1'b0;
      if (k < 3) #((1.0 - duty_i) * tc);
    end
  end

  always @(posedge ref_clk) begin
    real tc;
    tc = 0.25e12 / fref;
    #(loop_off + (0.25 + skew) * tc);
    for (int k = 0; k < 4; k++) begin
      clkq_c = 1'b1;
      #(duty_q * tc);
      clkq_c = 1'b0;
      if (k < 3) #((1.0 - duty_q) * tc);
    end
  end

  // monitor: exact XOR mean over the last 16 clk periods, latched on strobe
  logic a_in, b_in, y;
  real  area = 0.0, t_last = 0.0;
  real  area_hist[0:16];
  real  time_hist[0:16];
  logic y_last = 1'b0;
  logic out_latch = 1'b1;

  always_comb begin
    case (mon_sel)
      3'b000:  begin a_in = clk;  b_in = clkq; end
      3'b001:  begin a_in = clkq; b_in = clkq; end
      3'b010:  begin a_in = clk;  b_in = !clk; end
      3'b011:  begin a_in = clkq; b_in = !clk; end
      3'b100:  begin a_in = clk;  b_in = clk;  end
      3'b101:  begin a_in = clkq; b_in = clk;  end
      3'b110:  begin a_in = clk;  b_in = 1'b0; end
      default: begin a_in = clkq; b_in = 1'b0; end
    endcase
  end
  assign y = a_in ^ b_in;

  always @(y or posedge clk) begin
    area   = area + (y_last ? $realtime - t_last : 0.0);
    t_last = $realtime;
    y_last = y;
  end

  always @(posedge clk) begin
    for (int i = 16; i > 0; i--) begin
      area_hist[i] = area_hist[i - 1];
      time_hist[i] = time_hist[i - 1];
    end
    area_hist[0] = area;
    time_hist[0] = $realtime;
  end

  always @(posedge mon_strobe) begin
    real m;
    m = (area_hist[0] - area_hist[16]) / (time_hist[0] - time_hist[16]);
    out_latch = m > (96.0 + mon_code) / 256.0;
  end

  assign mon_out = !mon_en ? 1'b1 : stuck ? 1'b0 : out_latch;

  task automatic apb_write(input logic [3:0] a, input logic [7:0] d);
    @(posedge ref_clk);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= a; pwdata <= d; penable <= 1'b0;
    @(posedge ref_clk);
    penable <= 1'b1;
    @(posedge ref_clk);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] a, output logic [7:0] d);
    @(posedge ref_clk);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= a; penable <= 1'b0;
    @(posedge ref_clk);
    penable <= 1'b1;
    @(posedge ref_clk);
    d = prdata;
    psel <= 1'b0; penable <= 1'b0;
  endtask

  task automatic check(input string what, input bit ok);
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end else begin
      $display("ok   %s", what);
    end
  endtask

  task automatic wait_ref(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  // nearest band to 16 x fref at mid control
  function automatic int best_band();
    int best = 0;
    real target;
    target = 16.0 * fref;
    for (int b = 1; b < 32; b++)
      if ((ring_hz(b, 0.5) - target) ** 2 < (ring_hz(best, 0.5) - target) ** 2) best = b;
    return best;
  endfunction

  // gain_corr: the lower half's count corrected by the predicted lock point
  function automatic int corrected(input int d, input int mid, input bit low);
    int e, v;
    e = mid - 1024;
    v = d + (d >>> 2) - e;
    return !low ? d : v < 0 ? 0 : v > 4095 ? 4095 : v;
  endfunction

  function automatic int icp_rule(input int d, input int code);
    longint p, q;
    p = longint'(d) * (300 + 5 * code);
    q = (2 * 1957700 + p) / (2 * p);
    return q < 16 ? 0 : q > 47 ? 31 : int'(q - 16);
  endfunction

  // read back the calibration and check it against the ring model
  task automatic check_calibration(input string name, input int code);
    logic [7:0] lo, hi, st;
    int d, d_eff, count, b;
    bit low;
    real d_model;
    b = best_band();
    apb_read(4'h4, lo);
    check($sformatf("%s: band %0d, nearest %0d", name, lo, b), lo == b);
    apb_read(4'h6, lo);
    apb_read(4'h7, hi);
    count = {hi, lo};
    check($sformatf("%s: band count %0d, model %0.1f", name, count, 16.0 * ring_hz(b, 0.5) / fref),
          (count - 16.0 * ring_hz(b, 0.5) / fref) ** 2 <= 25.0);
    apb_read(4'h8, lo);
    apb_read(4'h9, hi);
    d = {hi[3:0], lo};
    low = count > 256;
    check($sformatf("%s: gain on the %s half", name, low ? "lower" : "upper"), hi[7] == low);
    if (low) seen_low = 1'b1;
    else seen_high = 1'b1;
    // twice the difference over the half window that holds the lock point
    d_model = 128.0 * (low ? ring_hz(b, 0.5) - ring_hz(b, 0.3) : ring_hz(b, 0.7) - ring_hz(b, 0.5)) / fref;
    check($sformatf("%s: gain count %0d, model %0.1f", name, d, d_model), (d - d_model) ** 2 <= 64.0);
    // the mid count is not a register; the bench reads it inside the logic
    d_eff = corrected(d, dut.u_seq.count_mid, low);
    apb_read(4'h5, lo);
    check($sformatf("%s: icp %0d, rule %0d (D %0d corrected to %0d)", name, lo, icp_rule(d_eff, code), d, d_eff),
          lo == icp_rule(d_eff, code) && icp == lo);
    apb_read(4'h2, st);
    check($sformatf("%s: status 0x%02h locked, no cal_fail", name, st), st[1:0] == 2'b01 && lock && !cal_fail);
  endtask

  task automatic cold_start(input int code);
    apb_write(4'h0, 8'h02);
    fref = 300.0e6 + 5.0e6 * code;
    apb_write(4'h1, 8'(code));
    apb_write(4'h0, 8'h01);
  endtask

  // two readings beyond a threshold, the step and the relock; cycles from the drop to lock
  task automatic track_step(output bit got, output int cycles);
    got = 1'b0;
    cycles = 0;
    for (int i = 0; i < 2200 && lock; i++) @(posedge ref_clk);
    if (lock) return;
    for (int i = 0; i < 2000 && !got; i++) begin
      @(posedge ref_clk);
      cycles++;
      got = lock;
    end
  endtask

  task automatic wait_lock(input int limit, output bit got);
    got = 1'b0;
    for (int i = 0; i < limit && !got; i++) begin
      @(posedge ref_clk);
      got = lock;
    end
  endtask

  logic [7:0] r, pwdata_seen;
  bit got;
  int t0;
  int ref_cycles;

  always @(posedge ref_clk) ref_cycles++;

  initial begin
    #1 rst_n = 1'b0;
    wait_ref(8);
    rst_n = 1'b1;
    wait_ref(4);

    cases++;
    apb_read(4'h1, r);
    check("reset: fref_code reads 20", r == 8'd20);
    apb_read(4'h3, r);
    check("reset: sequencer idle, ring off, loop open", r == 8'd0 && !en && pre && !pfd_en && !lock && !cal_fail);

    cases++;
    t0 = ref_cycles;
    cold_start(20);
    wait_lock(2000, got);
    check($sformatf("400 MHz: locks after %0d reference cycles", ref_cycles - t0), got);
    check_calibration("400 MHz", 20);

    cases++;
    slip = 1'b1;
    wait_ref(200);
    check("slip of 1%: lock drops", !lock);
    slip = 1'b0;
    wait_lock(400, got);
    check("slip removed: relocks", got);

    cases++;
    ref_run = 1'b0;
    #(40.0 * 4.0e12 / (16.0 * fref));
    check("reference stopped: lock low, pfd_en low, pre high", !lock && !pfd_en && pre);
    ref_run = 1'b1;
    wait_lock(2000, got);
    check("reference back: recalibrates and locks", got);

    cases++;
    apb_write(4'h0, 8'h08);
    wait_ref(300);
    apb_read(4'h2, r);
    check($sformatf("self-test passes (status 0x%02h)", r), r[4] && !r[5]);

    cases++;
    skew = 5.0 / 360.0;
    duty_i = 0.51;
    duty_q = 0.49;
    apb_write(4'h0, 8'h04);
    wait_ref(300);
    apb_read(4'hE, r);
    check($sformatf("quadrature +5 deg, duty 51/49: code %0d, expected 14", $signed(r)),
          $signed(r) >= 11 && $signed(r) <= 17);
    for (int a = 10; a < 14; a++) begin
      apb_read(4'(a), r);
      $display("     code at 0x%0h: %0d", a, r);
    end
    skew = -8.0 / 360.0;
    duty_i = 0.5;
    duty_q = 0.5;
    apb_write(4'h0, 8'h04);
    wait_ref(300);
    apb_read(4'hE, r);
    check($sformatf("quadrature -8 deg: code %0d, expected -23", $signed(r)),
          $signed(r) >= -25 && $signed(r) <= -21);
    skew = 0.0;

    cases++;
    stuck = 1'b1;
    apb_write(4'h0, 8'h08);
    wait_ref(300);
    apb_read(4'h2, r);
    check($sformatf("stuck comparator: self-test fails (status 0x%02h)", r), !r[4] && r[5]);
    stuck = 1'b0;

    cases++;
    t0 = ref_cycles;
    cold_start(0);
    wait_lock(2000, got);
    check($sformatf("300 MHz: locks after %0d reference cycles", ref_cycles - t0), got);
    check_calibration("300 MHz", 0);

    cases++;
    ring_f0 = 0.5e9;
    cold_start(20);
    wait_ref(600);
    apb_read(4'h2, r);
    check($sformatf("ring too slow: cal_fail, no lock (status 0x%02h)", r), cal_fail && !lock && r[1:0] == 2'b10);
    ring_f0 = 3.0e9;

    cases++;
    // band 0 8% fast at mid but reaching 4.8 GHz above the lower tap: no cal_fail, and lock
    ring_f0 = 4.8e9 * 1.08;
    cold_start(0);
    wait_lock(2000, got);
    apb_read(4'h4, r);
    check($sformatf("band 0 8%% fast: locks in band %0d, 0 due, cal_fail %0b", r, cal_fail), got && r == 8'd0 && !cal_fail);
    ring_f0 = 4.8e9 * 1.12;
    cold_start(0);
    wait_ref(800);
    check("band 0 12% fast, beyond the lower tap: cal_fail, no lock", cal_fail && !lock);
    ring_f0 = 3.0e9;

    cases++;
    kv_rel = 0.2;
    cold_start(20);
    wait_ref(600);
    apb_read(4'h8, r);
    check($sformatf("gain too low: cal_fail, no lock (D %0d)", r), cal_fail && !lock);
    kv_rel = 0.6;

    cases++;
    cold_start(20);
    wait_ref(10);
    check("a new start clears cal_fail", !cal_fail);
    wait_lock(2000, got);
    check("and locks", got);

    cases++;
    apb_write(4'h0, 8'h02);
    wait_ref(4);
    check("stop: ring off, loop open", !en && pre && !pfd_en && !lock);

    // band tracking across a seam like ss's between bands 20 and 21: band 21 runs 7% below
    // band 20 and band 22 3% below it, band 23 above it; the search keeps band 20 on target
    cases++;
    seam_at = 21;
    seam = 0.93 / band_step;
    ring_f0 = 16.0 * 400.0e6 / band_step ** 20;
    cold_start(20);
    wait_lock(2000, got);
    apb_read(4'h4, r);
    check($sformatf("seam: locks in band %0d, 20 due", r), got && r == 8'd20);
    vc_high = 1'b1;
    track_step(got, t0);
    apb_read(4'h4, r);
    check($sformatf("seam, vctrl high: steps to band %0d, the first faster code 23 due, relocks after %0d cycles", r, t0),
          got && r == 8'd23);
    apb_read(4'hF, r);
    check($sformatf("seam: TRACK %02h counts one step up, tracking on", r), r == 8'h07);
    vc_high = 1'b0;
    vc_low = 1'b1;
    track_step(got, t0);
    apb_read(4'h4, r);
    check($sformatf("vctrl low: steps to band %0d, 22 due, relocks after %0d cycles", r, t0), got && r == 8'd22);
    apb_read(4'hF, r);
    check($sformatf("TRACK %02h counts two steps, the last down", r), r == 8'h09);
    vc_low = 1'b0;

    cases++;
    // a seam that only the fifth code clears, opened after lock so that the search keeps band 20
    seam = 1.0;
    cold_start(20);
    wait_lock(2000, got);
    apb_read(4'h4, r);
    check($sformatf("wide seam: locks in band %0d, 20 due", r), got && r == 8'd20);
    seam = 0.85 / band_step;
    vc_high = 1'b1;
    track_step(got, t0);
    apb_read(4'h4, r);
    check($sformatf("wide seam, vctrl high: steps to band %0d, the fifth code 25 due, relocks after %0d cycles", r, t0),
          got && r == 8'd25);
    vc_high = 1'b0;

    cases++;
    // no faster code within five: the band stays and STATUS flags it
    seam = 1.0;
    cold_start(20);
    wait_lock(2000, got);
    apb_read(4'h4, r);
    check($sformatf("deep seam: locks in band %0d, 20 due", r), got && r == 8'd20);
    seam = 0.78 / band_step;
    vc_high = 1'b1;
    track_step(got, t0);
    apb_read(4'h4, r);
    check($sformatf("deep seam: band %0d kept, relocks after %0d cycles", r, t0), got && r == 8'd20);
    apb_read(4'h2, r);
    check($sformatf("deep seam: STATUS %02h flags the refused step, locked", r), r[6] && r[0]);
    apb_read(4'hF, r);
    check($sformatf("deep seam: TRACK %02h counts no step", r), r == 8'h03);
    wait_ref(2200);
    check("deep seam: the flagged direction does not open the loop again", lock && dut.u_seq.state == 4'd8);
    vc_high = 1'b0;
    seam = 1.0;
    seam_at = 16;
    ring_f0 = 3.0e9;

    cases++;
    // tracking off: readings beyond a threshold change nothing
    cold_start(20);
    wait_lock(2000, got);
    apb_write(4'hF, 8'h00);
    apb_read(4'h4, r);
    vc_low = 1'b1;
    wait_ref(2200);
    apb_read(4'h4, pwdata_seen);
    check($sformatf("tracking off: band %0d kept and lock held", pwdata_seen), pwdata_seen == r && lock);
    vc_low = 1'b0;
    apb_write(4'hF, 8'h01);

    // band 0: no slower code, the loop stays locked and STATUS flags it
    cases++;
    ring_f0 = 16.0 * 400.0e6 / (1.0 + 0.004);
    cold_start(20);
    wait_lock(2000, got);
    apb_read(4'h4, r);
    check($sformatf("band %0d at the bottom, 0 due", r), got && r == 8'd0);
    vc_low = 1'b1;
    wait_ref(2200);
    apb_read(4'h2, r);
    check($sformatf("band 0, vctrl low: STATUS %02h flags it, lock held", r), r[6] && r[0] && lock && band == 5'd0);
    vc_low = 1'b0;
    ring_f0 = 3.0e9;

    check("the gain step ran on both halves", seen_low && seen_high);

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(2.0e9);
    $display("FAIL time-out");
    $display("failures = %0d", failures + 1);
    $finish;
  end

endmodule
