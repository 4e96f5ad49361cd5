`timescale 1ps/1fs
// loop_filter: vctrl on C2, R in series with C1, integrated exactly for a constant pump current
// between updates; pre puts C1 and C2 together on a ladder tap through the tap resistance
module loop_filter_rnm #(
  parameter PARAMS = "",
  parameter real R_PRE = 500.0,
  // largest vctrl change between updates, V, and the step bounds, ps
  parameter real DV_STEP = 1e-3,
  parameter real DT_MIN = 0.5,
  parameter real DT_MAX = 250.0
) (
  input real i_cp,
  input real vdd,
  input logic pre,
  input logic [1:0] pre_sel,
  output real vctrl,
  // dvctrl/dt in V/s, which the ring follows between updates
  output real vctrl_slope
);
  `include "indaq_params.svh"

  real r, c1, c2;
  real v1 = 0.0;
  real v2 = 0.0;
  real i_now = 0.0;
  bit pre_now = 0;
  real tap = 0.0;
  real t_last = 0.0;
  real t_due = -1.0;
  longint steps = 0;

  function real tap_v();
    return vdd * (pre_sel[1] ? 0.7 : pre_sel[0] ? 0.5 : 0.3);
  endfunction

  // $realtime is a VPI call in Icarus and costs microseconds, so each path reads it once;
  // the tasks and functions that never wait are static, which saves a context a call
  task advance(real t);
    real dt, tau, vinf, q, d, dinf;
    dt = (t - t_last) * 1e-12;
    t_last = t;
    if (dt <= 0.0) return;
    if (pre_now) begin
      tau = R_PRE * (c1 + c2);
      vinf = tap + i_now * R_PRE;
      v2 = vinf + (v2 - vinf) * $exp(-dt / tau);
      v1 = v2;
    end else begin
      tau = r * c1 * c2 / (c1 + c2);
      q = c1 * v1 + c2 * v2 + i_now * dt;
      dinf = i_now * tau / c2;
      d = dinf + (v2 - v1 - dinf) * $exp(-dt / tau);
      v1 = (q - c2 * d) / (c1 + c2);
      v2 = v1 + d;
    end
  endtask

  function real slope();
    if (pre_now) return ((tap - v2) / R_PRE + i_now) / (c1 + c2);
    return (i_now - (v2 - v1) / r) / c2;
  endfunction

  task publish();
    if (v2 < -1e-3 || v2 > vdd + 1e-3)
      $fatal(1, "loop_filter_rnm %m: vctrl %g V outside the rails 0 to %g V", v2, vdd);
    vctrl_slope = slope();
    vctrl = v2;
  endtask

  task automatic arm(real t, real dt_ps);
    t_due = t + dt_ps;
    fork
      begin
        real now;
        #(dt_ps);
        now = $realtime;
        if (t_due >= 0.0 && now > t_due - 0.001 && now < t_due + 0.001) begin
          t_due = -1.0;
          step(now);
        end
      end
    join_none
  endtask

  function real mag(real x);
    return x < 0.0 ? -x : x;
  endfunction

  // next update when vctrl has moved by about DV_STEP; a pending earlier one stands
  task next(real t, bit keep);
    real rate, dt_ps;
    rate = mag(vctrl_slope) + mag(i_now) / (c1 + c2);
    // quiet: nothing moves by a nanovolt over the longest step
    if (rate * DT_MAX * 1e-12 < 1e-9) begin
      if (!keep) t_due = -1.0;
      return;
    end
    dt_ps = DV_STEP / rate * 1e12;
    if (dt_ps < DT_MIN) dt_ps = DT_MIN;
    if (dt_ps > DT_MAX) dt_ps = DT_MAX;
    if (keep && t_due >= 0.0 && t_due <= t + dt_ps) return;
    arm(t, dt_ps);
  endtask

  task step(real t);
    steps++;
    advance(t);
    publish();
    next(t, 0);
  endtask

  task inputs();
    real t;
    bit same;
    if (!par_loaded) return;
    t = $realtime;
    advance(t);
    same = (pre === 1'b1) == pre_now;
    if (pre === 1'b1) begin
      if (^pre_sel === 1'bx) $fatal(1, "loop_filter_rnm %m: pre_sel %b outside the table", pre_sel);
      // the gate across R shares the charge of C1 and C2 at once
      if (!pre_now) begin
        v2 = (c1 * v1 + c2 * v2) / (c1 + c2);
        v1 = v2;
      end
      pre_now = 1;
      tap = tap_v();
    end else pre_now = 0;
    i_now = i_cp;
    publish();
    next(t, same);
  endtask

  // sets both capacitors, for benches that start the loop from a state
  task preset(real v);
    real t;
    t = $realtime;
    advance(t);
    v1 = v;
    v2 = v;
    publish();
    next(t, 0);
  endtask

  initial begin
    vctrl = 0.0;
    vctrl_slope = 0.0;
    params_read(params_path(PARAMS));
    r = par_filter_r;
    c1 = par_filter_c1;
    c2 = par_filter_c2;
    inputs();
  end

  always @(i_cp or vdd or pre or pre_sel) inputs();
endmodule
