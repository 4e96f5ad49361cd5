`timescale 1ps/1fs
// loop_filter: vctrl on C2, R in series with C1, integrated exactly for a constant pump current
// between updates; pre puts C1 and C2 together on a ladder tap through the tap resistance
module loop_filter_rnm #(
  parameter string PARAMS = "",
  parameter real R_PRE = 500.0,
  // largest vctrl change between updates, V, and the step bounds, ps
  parameter real DV_STEP = 0.5e-3,
  parameter real DT_MIN = 0.5,
  parameter real DT_MAX = 250.0
) (
  input real i_cp,
  input real vdd,
  input logic pre,
  input logic [1:0] pre_sel,
  output real vctrl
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

  function automatic real tap_v();
    return vdd * (pre_sel[1] ? 0.7 : pre_sel[0] ? 0.5 : 0.3);
  endfunction

  task automatic advance();
    real dt, tau, vinf, q, d, dinf;
    dt = ($realtime - t_last) * 1e-12;
    t_last = $realtime;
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

  task automatic publish();
    if (v2 < -1e-3 || v2 > vdd + 1e-3)
      $fatal(1, "loop_filter_rnm %m: vctrl %g V outside the rails 0 to %g V", v2, vdd);
    vctrl = v2;
  endtask

  task automatic arm(real dt_ps);
    t_due = $realtime + dt_ps;
    fork
      begin
        #(dt_ps);
        if (t_due >= 0.0 && $realtime > t_due - 0.001 && $realtime < t_due + 0.001) begin
          t_due = -1.0;
          step();
        end
      end
    join_none
  endtask

  function automatic real mag(real x);
    return x < 0.0 ? -x : x;
  endfunction

  task automatic next();
    real rate, dt_ps;
    if (pre_now) rate = (mag(tap - v2) / R_PRE + mag(i_now)) / (c1 + c2);
    else rate = (mag(i_now) + mag(v2 - v1) / r) / c2;
    // quiet: nothing moves by a nanovolt over the longest step
    if (rate * DT_MAX * 1e-12 < 1e-9) begin
      t_due = -1.0;
      return;
    end
    dt_ps = DV_STEP / rate * 1e12;
    if (dt_ps < DT_MIN) dt_ps = DT_MIN;
    if (dt_ps > DT_MAX) dt_ps = DT_MAX;
    arm(dt_ps);
  endtask

  task automatic step();
    advance();
    publish();
    next();
  endtask

  task automatic inputs();
    if (!par_loaded) return;
    advance();
    if (pre === 1'b1) begin
      if ($isunknown(pre_sel)) $fatal(1, "loop_filter_rnm %m: pre_sel %b outside the table", pre_sel);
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
    next();
  endtask

  // sets both capacitors, for benches that start the loop from a state
  task automatic preset(real v);
    advance();
    v1 = v;
    v2 = v;
    publish();
    next();
  endtask

  initial begin
    vctrl = 0.0;
    params_read(params_path(PARAMS));
    r = par_filter_r;
    c1 = par_filter_c1;
    c2 = par_filter_c2;
    inputs();
  end

  always @(i_cp or vdd or pre or pre_sel) inputs();
endmodule
