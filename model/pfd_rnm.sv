`timescale 1ps/1fs
// pfd: two flops set by ref and fb, both cleared pfd_reset after the second is set; en low holds them clear
module pfd_rnm #(
  parameter PARAMS = ""
) (
  input logic ref_clk,
  input logic fb,
  input logic en,
  output logic up,
  output logic dn
);
  `include "indaq_params.svh"

  real reset_ps;
  bit clearing = 0;
  real t_both = -1.0;
  logic ref_last = 1'b0;
  logic fb_last = 1'b0;

  initial begin
    up = 1'b0;
    dn = 1'b0;
    params_read(params_path(PARAMS));
    reset_ps = par_pfd_reset * 1e12;
  end

  always @(ref_clk) begin
    if (ref_clk === 1'b1 && ref_last === 1'b0 && en === 1'b1 && !clearing) up = 1'b1;
    ref_last = ref_clk;
  end

  always @(fb) begin
    if (fb === 1'b1 && fb_last === 1'b0 && en === 1'b1 && !clearing) dn = 1'b1;
    fb_last = fb;
  end

  always @(en) begin
    if (en !== 1'b1) begin
      up = 1'b0;
      dn = 1'b0;
    end
  end

  always @(up or dn) begin
    if (up && dn && !clearing) begin
      clearing = 1;
      t_both = $realtime;
      fork
        begin
          #(reset_ps);
          up = 1'b0;
          dn = 1'b0;
          clearing = 0;
        end
      join_none
      fork
        begin
          #(reset_ps + 1.0);
          if (up === 1'b1 && dn === 1'b1 && $realtime - t_both > reset_ps + 0.5)
            $fatal(1, "pfd_rnm %m: up and dn both high %g ps, past the %g ps reset pulse", $realtime - t_both, reset_ps);
        end
      join_none
    end
  end
endmodule
