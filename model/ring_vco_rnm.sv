`timescale 1ps/1fs
// ring_vco: the band table's frequency at vctrl, integrated as phase. Between the filter's
// updates vctrl follows vctrl_slope, so the frequency is linear in time and an edge is the
// root of a quadratic.
module ring_vco_rnm #(
  parameter PARAMS = ""
) (
  input logic en,
  input real vctrl,
  input real vctrl_slope,
  input logic [4:0] band,
  output logic ro
);
  `include "indaq_params.svh"

  // bench hooks: fscale multiplies the whole table and moves the band that calibration
  // chooses; gscale scales the table's vctrl axis about mid control and so the gain
  real fscale = 1.0;
  real gscale = 1.0;
  // drift input: the frequency factor of temperature and supply since the table, which a
  // bench moves in time (the ring runs 7.4 to 11% faster at 105 C, 0.735 V than at 0 C, 0.665 V)
  real drift = 1.0;

  // frequency at t0 in cycles a ps, and its slope in cycles a ps squared
  real f0 = 0.0;
  real a0 = 0.0;
  real t0 = 0.0;
  real t_last = 0.0;
  // share of the half period run since the last edge
  real phase = 0.0;
  real t_due = -1.0;
  bit running = 0;
  longint updates = 0;

  function real hz(int b, real v);
    return drift * fscale * ring_hz(b, 0.5 * par_vdd + gscale * (v - 0.5 * par_vdd));
  endfunction

  function real freq();
    return hz(band, vctrl);
  endfunction

  // gain over +-dv around v in a band, Hz/V, for benches
  function real kvco(int b, real v, real dv);
    return (hz(b, v + dv) - hz(b, v - dv)) / (2.0 * dv);
  endfunction

  // half periods run from t_last to t
  function real run(real t);
    return 2.0 * (f0 * (t - t_last) + 0.5 * a0 * ((t - t0) * (t - t0) - (t_last - t0) * (t_last - t0)));
  endfunction

  // time to run the rest of the half period from t
  function real to_edge(real t);
    real f, left, disc;
    f = f0 + a0 * (t - t0);
    left = 0.5 * (1.0 - phase);
    disc = f * f + 2.0 * a0 * left;
    if (disc <= 0.0 || f <= 0.0) return left / (f > 0.0 ? f : f0);
    return 2.0 * left / (f + $sqrt(disc));
  endfunction

  // $realtime is a VPI call in Icarus and costs microseconds, so each path reads it once;
  // the tasks and functions that never wait are static, which saves a context a call
  task automatic arm(real t);
    real dt_ps;
    dt_ps = to_edge(t);
    t_due = t + dt_ps;
    fork
      begin
        real now;
        #(dt_ps);
        now = $realtime;
        if (t_due >= 0.0 && now > t_due - 0.001 && now < t_due + 0.001) begin
          t_due = -1.0;
          edge_now(now);
        end
      end
    join_none
  endtask

  task edge_now(real t);
    ro = ~ro;
    phase = 0.0;
    t_last = t;
    arm(t);
  endtask

  task update();
    real t, f_new, dv;
    if (!par_loaded) return;
    updates++;
    t = $realtime;
    if (en !== 1'b1) begin
      running = 0;
      t_due = -1.0;
      ro = 1'b1;
      phase = 0.0;
      t_last = t;
      return;
    end
    if (^band === 1'bx) $fatal(1, "ring_vco_rnm %m: band %b outside the table", band);
    f_new = freq();
    if (f_new <= 0.0) $fatal(1, "ring_vco_rnm %m: frequency %g Hz at band %0d, vctrl %g V", f_new, band, vctrl);
    if (running) phase += run(t);
    running = 1;
    dv = 1e-3;
    f0 = f_new * 1e-12;
    a0 = kvco(band, vctrl, dv) * vctrl_slope * 1e-24;
    t0 = t;
    t_last = t;
    if (phase >= 1.0) edge_now(t);
    else arm(t);
  endtask

  initial begin
    ro = 1'b1;
    params_read(params_path(PARAMS));
    update();
  end

  always @(en or band or vctrl or vctrl_slope or fscale or gscale or drift) update();
endmodule
