* indaq_pll analog top

.subckt indaq_pll vdd vss ref clk clkq en
+ band[4] band[3] band[2] band[1] band[0]
+ icp[4] icp[3] icp[2] icp[1] icp[0]
+ pre pre_sel[1] pre_sel[0] pfd_en
+ mon_en mon_sel[2] mon_sel[1] mon_sel[0]
+ mon_code[5] mon_code[4] mon_code[3] mon_code[2] mon_code[1] mon_code[0]
+ mon_strobe mon_out vc_low vc_high

* reference currents
xbias vdd vss en i_cp i_mon bias

* oscillator and quadrature divider
xring vdd vss en vctrl band[4] band[3] band[2] band[1] band[0] ro ring_vco
xquad vdd vss ro qi qq quad_div
xbufi vdd vss qi clk clk_buf
xbufq vdd vss qq clkq clk_buf

* feedback path
xfb vdd vss clk clkq fb fb_div
xpfd vdd vss ref fb pfd_en up upb dn dnb pfd
xcp vdd vss i_cp up upb dn dnb icp[4] icp[3] icp[2] icp[1] icp[0] vctrl charge_pump
xlf vdd vss vctrl pre pre_sel[1] pre_sel[0] loop_filter

* vctrl window for band tracking
xwin vdd vss en vctrl vc_low vc_high vc_window

* quadrature monitor
xmon vdd vss mon_en clk clkq i_mon mon_sel[2] mon_sel[1] mon_sel[0]
+ mon_code[5] mon_code[4] mon_code[3] mon_code[2] mon_code[1] mon_code[0]
+ mon_strobe mon_out quad_monitor
.ends indaq_pll
