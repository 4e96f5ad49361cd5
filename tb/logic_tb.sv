`timescale 1ps/1fs
// Logic bench: indaq_ctrl closing the loop around the real-number model, one case a run
// (+case=NAME). Waits and time-outs count reference cycles, or nominal reference periods
// while the reference is stopped. Prints "case NAME PASS" or "case NAME FAIL".
module logic_tb;
  localparam logic [3:0] A_CTRL = 4'h0;
  localparam logic [3:0] A_FREF = 4'h1;
  localparam logic [3:0] A_STATUS = 4'h2;
  localparam logic [3:0] A_STATE = 4'h3;
  localparam logic [3:0] A_BAND = 4'h4;
  localparam logic [3:0] A_ICP = 4'h5;
  localparam logic [3:0] A_GAIN_HI = 4'h9;
  localparam logic [3:0] A_QUAD = 4'hE;
  localparam logic [3:0] A_TRACK = 4'hF;
  localparam int ST_LOCK = 0;
  localparam int ST_CAL_FAIL = 1;
  localparam int ST_MON_BUSY = 3;
  localparam int ST_PASS = 4;
  localparam int ST_FAIL = 5;
  localparam int ST_TRACK_END = 6;
  localparam int LOCK_LIMIT = 3000;
  localparam int RUN_LIMIT = 40000;
  localparam real CROSSOVER = 16.3e6;
  localparam real RATIO = 16.0;
  // the budget's R*Icp*Kvco holds within +-19% of the value for the crossover
  localparam real BW_TOL = 0.19;
  // the ring drift study: 7.4 to 11% faster at 105 C, 0.735 V than at 0 C, 0.665 V
  localparam real DRIFT = 0.11;
  localparam real VDD_COLD = 0.665;
  localparam real VDD_HOT = 0.735;
  localparam real T_SPAN = 105.0;
  // the pump's matched window
  localparam real WINDOW_EDGE = 0.20;
  // reference cycles of each ramp, cold to hot and back; +drift_cycles=N for a rate search
  localparam int DRIFT_CYCLES = 8000;
  localparam int SEQ_LOCKED = 8;
  localparam int SEQ_TRK_PRES = 11;

  real vdd = 0.7;
  real t_ref = 2500.0;
  real ref_shift = 0.0;
  bit ref_run = 1;
  logic ref_clk = 1'b0;
  logic rst_n = 1'b0;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [3:0] paddr = '0;
  logic [7:0] pwdata = '0;
  logic [7:0] prdata;
  logic pready;
  logic clk, clkq, lock, cal_fail;

  string name;
  int errors = 0;
  longint ref_cycles = 0;
  longint clk_edges = 0;

  indaq_model dut (
    .vdd, .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata,
    .clk, .clkq, .lock, .cal_fail, .prdata, .pready
  );

  always begin
    if (ref_run) begin
      ref_clk = 1'b1;
      ref_cycles++;
      #(0.5 * t_ref);
      ref_clk = 1'b0;
      #(0.5 * t_ref + ref_shift);
      ref_shift = 0.0;
    end else #(0.5 * t_ref);
  end

  always @(posedge clk) clk_edges++;

  // whole-run limit in nominal reference periods
  initial begin
    #(RUN_LIMIT * 2500.0);
    $display("FAIL %s: run limit of %0d reference periods reached", name, RUN_LIMIT);
    $display("case %s FAIL", name);
    $finish;
  end

  task automatic check(input bit ok, input string what);
    if (ok) $display("  ok   %s", what);
    else begin
      $display("  FAIL %s", what);
      errors++;
    end
  endtask

  task automatic wait_ref(input int n);
    repeat (n) @(posedge ref_clk);
  endtask

  task automatic wait_periods(input int n);
    #(n * t_ref);
  endtask

  task automatic apb_write(input logic [3:0] a, input logic [7:0] d);
    @(negedge ref_clk);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b1;
    paddr = a;
    pwdata = d;
    @(negedge ref_clk);
    penable = 1'b1;
    @(negedge ref_clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [3:0] a, output logic [7:0] d, output logic ready);
    @(negedge ref_clk);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = 1'b0;
    paddr = a;
    @(negedge ref_clk);
    penable = 1'b1;
    @(posedge ref_clk);
    d = prdata;
    ready = pready;
    @(negedge ref_clk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic read(input logic [3:0] a, output logic [7:0] d);
    logic ready;
    apb_read(a, d, ready);
  endtask

  task automatic reset();
    rst_n = 1'b0;
    wait_ref(4);
    rst_n = 1'b1;
    wait_ref(4);
  endtask

  task automatic set_fref(input real hz);
    t_ref = 1e12 / hz;
  endtask

  task automatic calibrate(input int code);
    apb_write(A_FREF, 8'(code));
    apb_write(A_CTRL, 8'h01);
  endtask

  // n reference cycles at most; got is 1 if the condition came
  task automatic wait_lock(input int n, output bit got, output int cycles);
    got = 0;
    for (cycles = 0; cycles < n; cycles++) begin
      @(posedge ref_clk);
      if (lock === 1'b1) begin
        got = 1;
        return;
      end
    end
  endtask

  task automatic wait_unlock(input int n, output bit got, output int cycles);
    got = 0;
    for (cycles = 0; cycles < n; cycles++) begin
      @(posedge ref_clk);
      if (lock !== 1'b1) begin
        got = 1;
        return;
      end
    end
  endtask

  task automatic wait_cal_fail(input int n, output bit got);
    got = 0;
    for (int k = 0; k < n; k++) begin
      @(posedge ref_clk);
      if (cal_fail === 1'b1) begin
        got = 1;
        return;
      end
    end
  endtask

  // lock never asserted over n reference cycles
  task automatic hold_unlocked(input int n, output bit ok);
    ok = 1;
    for (int k = 0; k < n; k++) begin
      @(posedge ref_clk);
      if (lock !== 1'b0) ok = 0;
    end
  endtask

  // lock held over n reference cycles
  task automatic hold_locked(input int n, output bit ok);
    ok = 1;
    for (int k = 0; k < n; k++) begin
      @(posedge ref_clk);
      if (lock !== 1'b1) ok = 0;
    end
  endtask

  // clk rising edges over n reference cycles
  task automatic clk_per_ref(input int n, output longint edges);
    longint c0;
    @(posedge ref_clk);
    c0 = clk_edges;
    wait_ref(n);
    edges = clk_edges - c0;
  endtask

  function automatic real target_hz();
    return RATIO * 1e12 / t_ref;
  endfunction

  function automatic real mid();
    return 0.5 * dut.par_vdd;
  endfunction

  // band nearest the target at mid control, as a share of the nearest distance
  function automatic bit band_is_nearest(input int b);
    real best, here, d;
    best = 1e9;
    for (int k = 0; k < 32; k++) begin
      d = $ln(dut.u_ring.hz(k, mid()) / target_hz());
      d = d < 0.0 ? -d : d;
      if (d < best) best = d;
    end
    here = $ln(dut.u_ring.hz(b, mid()) / target_hz());
    here = here < 0.0 ? -here : here;
    // a tie within the count's resolution may go either way
    return here <= best + 0.01;
  endfunction

  // vctrl sampled 20 ps before each of n reference edges, mean
  task automatic vctrl_mean(input int n, output real v);
    v = 0.0;
    for (int k = 0; k < n; k++) begin
      @(posedge ref_clk);
      #(t_ref - 20.0);
      dut.u_lf.sample();
      v += dut.u_lf.vctrl;
    end
    v = v / n;
  endtask

  // calibrates at the present reference and checks the lock; returns band and icp
  task automatic lock_at(input int code, input string what, output bit ok, output logic [7:0] b, output logic [7:0] c);
    bit got;
    int cycles;
    longint edges;
    calibrate(code);
    wait_lock(LOCK_LIMIT, got, cycles);
    check(got, $sformatf("%s: lock within %0d reference cycles (%0d)", what, LOCK_LIMIT, cycles));
    check(cal_fail === 1'b0, $sformatf("%s: cal_fail low", what));
    read(A_BAND, b);
    read(A_ICP, c);
    $display("  info %s: band %0d icp %0d, vctrl %.4f V", what, b, c, dut.vctrl);
    ok = got;
    if (!got) return;
    hold_locked(256, got);
    check(got, $sformatf("%s: lock held over 256 reference cycles", what));
    clk_per_ref(64, edges);
    check(edges == 256, $sformatf("%s: %0d clk periods in 64 reference cycles, 256 due", what, edges));
    ok = ok && got && edges == 256;
  endtask

  task automatic case_lock(input int pick);
    bit ok;
    logic [7:0] b, c;
    real s;
    set_fref(400e6);
    // band 0 or band 31 on target at mid control
    if (pick == 0) s = target_hz() / dut.u_ring.hz(0, mid());
    if (pick == 31) s = target_hz() / dut.u_ring.hz(31, mid());
    if (pick >= 0) dut.u_ring.fscale = s;
    reset();
    lock_at(20, $sformatf("400 MHz, ring table x %.4f", dut.u_ring.fscale), ok, b, c);
    if (pick >= 0) check(b == pick, $sformatf("band %0d kept, %0d due", b, pick));
    else check(band_is_nearest(b), $sformatf("band %0d is the one nearest the target at mid control", b));
  endtask

  task automatic case_cal_fail();
    bit got, ok;
    logic [7:0] s;
    set_fref(400e6);
    // no band reaches the target: band 31 at mid control 20% below it
    dut.u_ring.fscale = 0.8 * target_hz() / dut.u_ring.hz(31, mid());
    reset();
    calibrate(20);
    wait_cal_fail(LOCK_LIMIT, got);
    check(got, "band out of reach: cal_fail set");
    hold_unlocked(1000, ok);
    check(ok, "band out of reach: lock never set over 1000 reference cycles");
    check(dut.pfd_en === 1'b0, "band out of reach: loop left open");
    read(A_STATUS, s);
    check(s[ST_CAL_FAIL] && !s[ST_LOCK], $sformatf("band out of reach: STATUS %02h shows cal_fail, not lock", s));
    // a ring with a third of the gain: the count difference falls below the floor
    dut.u_ring.fscale = 1.0;
    dut.u_ring.gscale = 0.3;
    reset();
    check(cal_fail === 1'b0, "reset clears cal_fail");
    calibrate(20);
    wait_cal_fail(LOCK_LIMIT, got);
    check(got, "gain below the floor: cal_fail set");
    hold_unlocked(1000, ok);
    check(ok, "gain below the floor: lock never set over 1000 reference cycles");
  endtask

  task automatic case_relock();
    bit ok, got;
    int cycles;
    logic [7:0] b, c, b2;
    set_fref(400e6);
    reset();
    lock_at(20, "400 MHz", ok, b, c);
    if (!ok) return;
    // the reference steps 0.6 of a cycle late: fb leads by 2.4 clk periods
    ref_shift = 0.6 * t_ref;
    wait_unlock(16, got, cycles);
    check(got, $sformatf("reference step of 0.6 cycle: lock drops within 16 reference cycles (%0d)", cycles));
    wait_lock(LOCK_LIMIT, got, cycles);
    check(got, $sformatf("relock within %0d reference cycles (%0d)", LOCK_LIMIT, cycles));
    read(A_BAND, b2);
    check(b2 == b && cal_fail === 1'b0, $sformatf("band %0d kept without a new calibration", b2));
    if (got) begin
      hold_locked(256, ok);
      check(ok, "lock held over 256 reference cycles after relock");
    end
  endtask

  task automatic case_beyond();
    bit ok, got;
    int cycles;
    logic [7:0] b, c;
    real f_top;
    set_fref(400e6);
    reset();
    lock_at(20, "400 MHz", ok, b, c);
    if (!ok) return;
    // 10% beyond the kept band's frequency at the upper rail
    f_top = dut.u_ring.hz(b, dut.par_vdd);
    set_fref(1.1 * f_top / RATIO);
    $display("  info reference steps to %.1f MHz, band %0d tops out at %.3f GHz", 1e6 / t_ref, b, f_top / 1e9);
    wait_unlock(200, got, cycles);
    check(got, $sformatf("step beyond the band's reach: lock drops within 200 reference cycles (%0d)", cycles));
    hold_unlocked(1000, ok);
    check(ok, "lock stays low over 1000 reference cycles while the step holds");
    dut.u_lf.sample();
    check(dut.u_lf.vctrl > dut.par_vdd - 0.1 && dut.u_lf.vctrl <= dut.par_vdd,
          $sformatf("vctrl %.4f V pinned near the upper rail", dut.u_lf.vctrl));
  endtask

  task automatic case_ref_stop();
    bit ok, got;
    int cycles;
    logic [7:0] b, c;
    longint e0;
    set_fref(400e6);
    reset();
    lock_at(20, "400 MHz", ok, b, c);
    if (!ok) return;
    ref_run = 0;
    wait_periods(16);
    check(lock === 1'b0, "reference stopped: lock low within 16 reference periods");
    check(dut.pfd_en === 1'b0 && dut.pre === 1'b1, "reference stopped: loop opened and precharge on");
    e0 = clk_edges;
    wait_periods(4);
    check(clk_edges - e0 > 8, $sformatf("reference stopped: clk runs (%0d periods in 4 reference periods)", clk_edges - e0));
    wait_periods(8);
    dut.u_lf.sample();
    check(dut.u_lf.vctrl > mid() - 1e-3 && dut.u_lf.vctrl < mid() + 1e-3,
          $sformatf("reference stopped: vctrl %.4f V within 1 mV of mid control after 28 periods", dut.u_lf.vctrl));
    ref_run = 1;
    wait_lock(LOCK_LIMIT, got, cycles);
    check(got, $sformatf("reference back: relock within %0d reference cycles (%0d)", LOCK_LIMIT, cycles));
  endtask

  task automatic self_test(output logic [7:0] s, output bit done);
    apb_write(A_CTRL, 8'h08);
    done = 0;
    for (int k = 0; k < 2000 && !done; k += 8) begin
      read(A_STATUS, s);
      done = !s[ST_MON_BUSY] && (s[ST_PASS] || s[ST_FAIL]);
    end
  endtask

  task automatic case_monitor();
    bit ok, done;
    logic [7:0] b, c, s, q;
    set_fref(400e6);
    reset();
    lock_at(20, "400 MHz", ok, b, c);
    self_test(s, done);
    $display("  info self-test codes: clk with clk %0d, clk with its complement %0d, clk alone %0d",
             dut.u_ctrl.u_mon.code_same, dut.u_ctrl.u_mon.code_full, dut.u_ctrl.u_mon.code_duty_clk);
    check(done && s[ST_PASS] && !s[ST_FAIL], $sformatf("self-test with the model's comparator passes (STATUS %02h)", s));
    force dut.u_mon.out = 1'b1;
    self_test(s, done);
    check(done && !s[ST_PASS] && s[ST_FAIL], $sformatf("self-test with the comparator stuck high fails (STATUS %02h)", s));
    force dut.u_mon.out = 1'b0;
    self_test(s, done);
    check(done && !s[ST_PASS] && s[ST_FAIL], $sformatf("self-test with the comparator stuck low fails (STATUS %02h)", s));
    release dut.u_mon.out;
    apb_write(A_CTRL, 8'h04);
    for (int k = 0; k < 2000; k += 8) begin
      read(A_STATUS, s);
      if (!s[ST_MON_BUSY]) break;
    end
    read(A_QUAD, q);
    $display("  info quadrature reading %0d, the model's clk and clkq being exactly in quadrature", $signed(q));
  endtask

  task automatic case_registers();
    logic [7:0] d;
    logic ready;
    logic [7:0] want[0:15];
    for (int a = 0; a < 16; a++) want[a] = 8'h00;
    // reset values: fref_code 20 (400 MHz), band 16 (the search's start), icp 9
    want[A_FREF] = 8'd20;
    want[A_BAND] = 8'd16;
    want[A_ICP] = 8'd9;
    // tracking enabled
    want[A_TRACK] = 8'h01;
    set_fref(400e6);
    reset();
    for (int a = 0; a < 16; a++) begin
      apb_read(4'(a), d, ready);
      check(d === want[a] && ready === 1'b1, $sformatf("register %h reads %02h after reset, %02h due, pready %b", a, d, want[a], ready));
    end
    apb_write(A_FREF, 8'd7);
    read(A_FREF, d);
    check(d === 8'd7, $sformatf("FREF written 7 reads %0d", d));
    apb_write(A_FREF, 8'd25);
    read(A_FREF, d);
    check(d === 8'd20, $sformatf("FREF written 25, above the largest code, reads %0d, 20 due", d));
    apb_write(A_BAND, 8'd3);
    read(A_BAND, d);
    check(d === 8'd16, $sformatf("BAND is read-only: reads %0d after a write of 3", d));
    apb_write(A_TRACK, 8'hfe);
    read(A_TRACK, d);
    check(d === 8'h00, $sformatf("TRACK written fe reads %02h: tracking off, step count and direction read-only", d));
    apb_write(A_TRACK, 8'h01);
    read(A_TRACK, d);
    check(d === 8'h01, $sformatf("TRACK written 01 reads %02h", d));
    reset();
    read(A_FREF, d);
    check(d === 8'd20, $sformatf("FREF back to 20 after reset, reads %0d", d));
  endtask

  // fscale that puts band b's mid frequency 0.35 of the step to its neighbour in frequency
  // from the target, above it (lock point below mid) or below it, so the search still keeps b
  function automatic real off_mid(input int b, input bit below);
    real f, step;
    f = dut.u_ring.hz(b, mid());
    step = below ? f / dut.u_ring.hz(b - 1, mid()) : dut.u_ring.hz(b + 1, mid()) / f;
    return target_hz() / f * (below ? step ** 0.35 : step ** -0.35);
  endfunction

  // R*Icp*Kvco at the lock point against the value for the crossover, at one reference,
  // with the kept band's lock point below mid (half 1), above it (half 0) or as it falls (-1)
  task automatic bandwidth_at(input real fref, input int code, input int half);
    bit ok;
    logic [7:0] b, c, g;
    real v, kvco, r_iunit, figure, budget;
    int nearest;
    set_fref(fref);
    dut.u_ring.fscale = 1.0;
    if (half >= 0) begin
      nearest = 0;
      for (int k = 1; k < 32; k++)
        if ((dut.u_ring.hz(k, mid()) - target_hz()) ** 2 < (dut.u_ring.hz(nearest, mid()) - target_hz()) ** 2)
          nearest = k;
      // the step to the neighbour in frequency; bands 15 and 16 do not neighbour at every corner
      if (nearest < 1 || nearest > 30 || nearest == 15 || nearest == 16)
        $fatal(1, "logic_tb: band %0d has no neighbours in frequency for this case", nearest);
      dut.u_ring.fscale = off_mid(nearest, half == 1);
    end
    reset();
    lock_at(code, $sformatf("%.0f MHz, fref_code %0d, ring table x %.4f", fref / 1e6, code, dut.u_ring.fscale),
            ok, b, c);
    if (!ok) return;
    read(A_GAIN_HI, g);
    if (half >= 0) begin
      check(b == nearest, $sformatf("%.0f MHz: band %0d kept, %0d due", fref / 1e6, b, nearest));
      check(g[7] == half, $sformatf("%.0f MHz: gain counted on the %s half", fref / 1e6, g[7] ? "lower" : "upper"));
    end
    vctrl_mean(16, v);
    if (half >= 0)
      check(half == 1 ? v < mid() : v > mid(), $sformatf("%.0f MHz: lock point %.4f V on that half", fref / 1e6, v));
    kvco = dut.u_ring.kvco(b, v, 0.01);
    // the bias sets the unit as k*vdd/R with R of the filter's type: 15 kOhm x 1 uA x vdd/0.7 V
    r_iunit = 15e3 * 1e-6 * dut.par_vdd / 0.7;
    figure = r_iunit * (16 + c) * kvco;
    budget = 2.0 * 3.14159265358979 * RATIO * CROSSOVER;
    $display("  info %.0f MHz: band %0d, icp %0d, vctrl %.4f V, Kvco %.3f GHz/V, R*Icp*Kvco %.4g Hz against %.4g Hz (%.1f%%)",
             fref / 1e6, b, c, v, kvco / 1e9, figure, budget, 100.0 * (figure / budget - 1.0));
    check(figure > (1.0 - BW_TOL) * budget && figure < (1.0 + BW_TOL) * budget,
          $sformatf("%.0f MHz: R*Icp*Kvco within +-%.0f%% of the crossover's value", fref / 1e6, 100.0 * BW_TOL));
  endtask

  task automatic case_bandwidth();
    bandwidth_at(300e6, 0, -1);
    bandwidth_at(400e6, 20, -1);
    for (int half = 0; half < 2; half++) begin
      bandwidth_at(300e6, 0, half);
      bandwidth_at(400e6, 20, half);
    end
  endtask

  // the drift of temperature and supply after lock, at a ramp of n reference cycles each way
  task automatic drift_to(input real x);
    dut.u_ring.drift = 1.0 + DRIFT * x;
    vdd = VDD_COLD + (VDD_HOT - VDD_COLD) * x;
  endtask

  task automatic case_drift();
    bit ok, got, locked_now, relocking;
    logic [7:0] b, c, t, s;
    int n, k, steps, fall_at, relock_max, open_cycles, unexpected, outside, band_now, band_was, in_pulse;
    real x, v, v1, lo_margin, hi_margin, open_lo, open_hi, pulse_lo, pulse_hi, c1_lo, c1_hi, f_edge, us;
    string dir;
    if (!$value$plusargs("drift_cycles=%d", n)) n = DRIFT_CYCLES;
    set_fref(300e6);
    drift_to(0.0);
    // the kept band's mid frequency 0.35 of a step above the target, so the lock point starts below mid
    dut.u_ring.fscale = 1.0;
    begin
      int nearest;
      nearest = 0;
      for (int j = 1; j < 32; j++)
        if ((dut.u_ring.hz(j, mid()) - target_hz()) ** 2 < (dut.u_ring.hz(nearest, mid()) - target_hz()) ** 2)
          nearest = j;
      if (nearest < 1 || nearest > 30 || nearest == 15 || nearest == 16)
        $fatal(1, "logic_tb: band %0d has no neighbours in frequency for this case", nearest);
      dut.u_ring.fscale = off_mid(nearest, 1);
    end
    reset();
    #1;
    lock_at(0, $sformatf("300 MHz at 0 C, %.3f V, ring table x %.4f", vdd, dut.u_ring.fscale), ok, b, c);
    if (!ok) return;
    // without tracking the kept band cannot hold the target at the other extreme
    f_edge = (1.0 + DRIFT) * dut.u_ring.hz(b, WINDOW_EDGE) / dut.u_ring.drift;
    $display("  info band %0d at 105 C, 0.735 V runs %.3f GHz at %.2f V against the target %.3f GHz",
             b, f_edge / 1e9, WINDOW_EDGE, target_hz() / 1e9);
    check(f_edge > target_hz(), "without tracking the kept band would leave the window at the hot extreme");
    us = n * t_ref * 1e-6;
    $display("  info drift of %.0f%% over %0d reference cycles each way (%.1f us): %.2f C/us and %.2f mV/us",
             100.0 * DRIFT, n, us, T_SPAN / us, 1e3 * (VDD_HOT - VDD_COLD) / us);
    steps = 0;
    fall_at = -1;
    relock_max = 0;
    relocking = 0;
    open_cycles = 0;
    unexpected = 0;
    outside = 0;
    in_pulse = 0;
    pulse_lo = 1.0;
    pulse_hi = 0.0;
    c1_lo = 1.0;
    c1_hi = 0.0;
    lo_margin = 1.0;
    hi_margin = 1.0;
    open_lo = 1.0;
    open_hi = 0.0;
    band_was = b;
    locked_now = 1;
    // up, back and a tail of 2048 cycles at the cold extreme
    for (k = 0; k < 2 * n + 2048; k++) begin
      @(posedge ref_clk);
      if (k % 8 == 0) begin
        x = k < n ? real'(k) / n : k < 2 * n ? real'(2 * n - k) / n : 0.0;
        drift_to(x);
      end
      #(t_ref - 20.0);
      dut.u_lf.sample();
      v = dut.u_lf.vctrl;
      v1 = dut.u_lf.v1;
      band_now = dut.band;
      if (band_now != band_was && dut.u_ctrl.u_seq.state == 4) begin
        steps++;
        dir = band_now > band_was ? "up" : "down";
        $display("  info step %0d at cycle %0d (drift +%.2f%%, vdd %.4f V): band %0d to %0d",
                 steps, k, 100.0 * (dut.u_ring.drift - 1.0), vdd, band_was, band_now);
        band_was = band_now;
      end
      if (dut.pfd_en === 1'b1) begin
        // C1 holds the loop's operating point; vctrl on C2 adds I*R while a pump pulse is on
        if (v1 < c1_lo) c1_lo = v1;
        if (v1 > c1_hi) c1_hi = v1;
        if (dut.up === 1'b1 || dut.dn === 1'b1) begin
          in_pulse++;
          if (v < pulse_lo) pulse_lo = v;
          if (v > pulse_hi) pulse_hi = v;
        end else begin
          if (v - WINDOW_EDGE < lo_margin) lo_margin = v - WINDOW_EDGE;
          if (vdd - WINDOW_EDGE - v < hi_margin) hi_margin = vdd - WINDOW_EDGE - v;
        end
        if (v1 < WINDOW_EDGE || v1 > vdd - WINDOW_EDGE ||
            (dut.up !== 1'b1 && dut.dn !== 1'b1 && (v < WINDOW_EDGE || v > vdd - WINDOW_EDGE))) begin
          if (outside < 5) $display("  info cycle %0d: vctrl %.4f V, C1 %.4f V outside %.2f to %.4f V", k, v, v1, WINDOW_EDGE, vdd - WINDOW_EDGE);
          outside++;
        end
      end else begin
        open_cycles++;
        if (v < open_lo) open_lo = v;
        if (v > open_hi) open_hi = v;
      end
      if (locked_now && lock !== 1'b1) begin
        locked_now = 0;
        fall_at = k;
        // a drop is due only when the sequencer has left LOCKED for a tracking count
        if (dut.u_ctrl.u_seq.state != SEQ_TRK_PRES) begin
          unexpected++;
          $display("  info cycle %0d: lock dropped in state %0d, not for a tracking step", k, dut.u_ctrl.u_seq.state);
        end
      end else if (!locked_now && lock === 1'b1) begin
        locked_now = 1;
        if (k - fall_at > relock_max) relock_max = k - fall_at;
        $display("  info cycle %0d: lock regained %0d reference cycles after it dropped, band %0d, vctrl %.4f V",
                 k, k - fall_at, dut.band, v);
      end else if (!locked_now && k - fall_at > LOCK_LIMIT) begin
        check(0, $sformatf("lock regained within %0d reference cycles of the drop at cycle %0d", LOCK_LIMIT, fall_at));
        fall_at = k;
      end
    end
    read(A_TRACK, t);
    read(A_STATUS, s);
    $display("  info %0d tracking steps, TRACK %02h; loop closed: vctrl %.4f V to vdd - %.4f V, C1 %.4f to %.4f V",
             steps, t, WINDOW_EDGE + lo_margin, WINDOW_EDGE + hi_margin, c1_lo, c1_hi);
    $display("  info %0d closed-loop samples inside a pump pulse, vctrl %.4f to %.4f V; %0d open cycles at the taps, %.4f to %.4f V",
             in_pulse, pulse_lo, pulse_hi, open_cycles, open_lo, open_hi);
    check(steps >= 1, $sformatf("%0d tracking steps taken", steps));
    check(t[7:2] == steps, $sformatf("TRACK counts %0d steps, %0d seen", t[7:2], steps));
    check(!s[ST_TRACK_END], $sformatf("STATUS %02h: no step refused at an end band", s));
    check(unexpected == 0, $sformatf("%0d lock drops without a tracking step", unexpected));
    check(outside == 0 && lo_margin >= 0.0 && hi_margin >= 0.0,
          $sformatf("vctrl between pump pulses and C1 inside %.2f V to vdd - %.2f V in every closed-loop cycle (%0d outside)",
                    WINDOW_EDGE, WINDOW_EDGE, outside));
    check(locked_now && lock === 1'b1 && cal_fail === 1'b0, "locked at the end, no cal_fail");
    $display("  info longest relock %0d reference cycles", relock_max);
  endtask

  initial begin
    if (!$value$plusargs("case=%s", name)) $fatal(1, "logic_tb: give +case=NAME");
    #1;
    vdd = dut.par_vdd;
    $display("case %s: parameter file %s, vdd %g V", name, dut.par_file, vdd);
    if (name == "lock_mid") case_lock(-1);
    else if (name == "lock_low") case_lock(0);
    else if (name == "lock_high") case_lock(31);
    else if (name == "cal_fail") case_cal_fail();
    else if (name == "relock") case_relock();
    else if (name == "beyond_reach") case_beyond();
    else if (name == "ref_stop") case_ref_stop();
    else if (name == "monitor") case_monitor();
    else if (name == "registers") case_registers();
    else if (name == "bandwidth") case_bandwidth();
    else if (name == "drift") case_drift();
    else $fatal(1, "logic_tb: no case %s", name);
    $display("  info %0d filter steps, %0d ring updates", dut.u_lf.steps, dut.u_ring.updates);
    $display("case %s %s (%0d reference cycles)", name, errors == 0 ? "PASS" : "FAIL", ref_cycles);
    $finish;
  end
endmodule
