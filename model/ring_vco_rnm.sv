`timescale 1ps/1fs
// ring_vco: the band table's frequency at vctrl, integrated as phase between control updates
module ring_vco_rnm #(
  parameter string PARAMS = ""
) (
  input logic en,
  input real vctrl,
  input logic [4:0] band,
  output logic ro
);
  `include "indaq_params.svh"

  // multiplies the whole table; benches move the band that calibration chooses with it
  real fscale = 1.0;

  real f_hz = 0.0;
  real t_last = 0.0;
  // share of the half period run since the last edge
  real phase = 0.0;
  real t_due = -1.0;
  bit running = 0;

  function automatic real freq();
    return fscale * ring_hz(band, vctrl);
  endfunction

  // secant gain over +-dv around v in a band, Hz/V, for benches
  function automatic real kvco(int b, real v, real dv);
    return fscale * (ring_hz(b, v + dv) - ring_hz(b, v - dv)) / (2.0 * dv);
  endfunction

  task automatic arm(real dt_ps);
    t_due = $realtime + dt_ps;
    fork
      begin
        #(dt_ps);
        if (t_due >= 0.0 && $realtime > t_due - 0.001 && $realtime < t_due + 0.001) begin
          t_due = -1.0;
          edge_now();
        end
      end
    join_none
  endtask

  task automatic edge_now();
    ro = ~ro;
    phase = 0.0;
    t_last = $realtime;
    arm(0.5e12 / f_hz);
  endtask

  task automatic update();
    real t, f_new;
    if (!par_loaded) return;
    t = $realtime;
    if (en !== 1'b1) begin
      running = 0;
      t_due = -1.0;
      ro = 1'b1;
      phase = 0.0;
      t_last = t;
      return;
    end
    if ($isunknown(band)) $fatal(1, "ring_vco_rnm %m: band %b outside the table", band);
    f_new = freq();
    if (f_new <= 0.0) $fatal(1, "ring_vco_rnm %m: frequency %g Hz at band %0d, vctrl %g V", f_new, band, vctrl);
    // trapezoid over the last control step, in half periods
    if (running) phase += (f_hz + f_new) * (t - t_last) * 1e-12;
    running = 1;
    f_hz = f_new;
    t_last = t;
    if (phase >= 1.0) edge_now();
    else arm((1.0 - phase) * 0.5e12 / f_hz);
  endtask

  initial begin
    ro = 1'b1;
    params_read(params_path(PARAMS));
    update();
  end

  always @(en or band or vctrl or fscale) update();
endmodule
