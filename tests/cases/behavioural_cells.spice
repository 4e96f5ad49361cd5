* soft levels for clocked paths keep edge times continuous at a 2 ps step; sharp ones for static controls
.func hi(x) {0.5*(1+tanh((x)/0.1))}
.func lo(x) {0.5*(1-tanh((x)/0.1))}
.func on(x) {0.5*(1+tanh((x)/0.02))}
.func off(x) {0.5*(1-tanh((x)/0.02))}

.subckt bias vdd vss en i_cp i_mon
* I = k*vdd/R with R of the filter's type
Bcp vdd i_cp I={8u/0.7/rscale}*v(vdd,vss)*on(v(en,vss)-v(vdd,vss)/2)
Bmon vdd i_mon I={4u/0.7/rscale}*v(vdd,vss)*on(v(en,vss)-v(vdd,vss)/2)
.ends bias

.subckt ring_vco vdd vss en vctrl b4 b3 b2 b1 b0 ro
* 2.9 to 11 GHz over the codes at mid control, Kvco/f = 0.65 per volt, floor 2 GHz
Bcode code vss V=16*on(v(b4,vss)-0.35)+8*on(v(b3,vss)-0.35)+4*on(v(b2,vss)-0.35)+2*on(v(b1,vss)-0.35)+on(v(b0,vss)-0.35)
Bfreq fctl vss V=max(2, 2.9*pow(1.044,v(code,vss))*(1+0.65*(v(vctrl,vss)-0.35)))
* phase in cycles on 1 nF: the current in A is the frequency in GHz; held at
* zero in the operating point, where source stepping would charge it to 1e9 V
Bph vss ph I=(time>0)*v(fctl,vss)*on(v(en,vss)-v(vdd,vss)/2)
Cph ph vss 1n
Rph ph vss 1g
Bro ro vss V=v(vdd,vss)*0.5*(1+tanh(-cos(6.283185307*v(ph,vss))/0.3))
.ends ring_vco

* master-slave flop on the rising clock edge
.subckt bdff vdd vss clk d q qb
Bm vss m I=100u*(v(d,vss)-v(m,vss))*(lo(v(clk,vss)-v(vdd,vss)/2)+5e-4)
Cm m vss 1f
Rm m vss 1g
Bs vss s I=100u*(v(m,vss)-v(s,vss))*hi(v(clk,vss)-v(vdd,vss)/2)-10n*v(s,vss)
Cs s vss 1f
Rs s vss 1g
Bq qx vss V=v(vdd,vss)*hi(v(s,vss)-v(vdd,vss)/2)
Rq qx q 10k
Cq q vss 1f
Bqb qbx vss V=v(vdd,vss)*lo(v(s,vss)-v(vdd,vss)/2)
Rqb qbx qb 10k
Cqb qb vss 1f
.ends bdff

.subckt quad_div vdd vss ro qi qq
x1 vdd vss ro qb2 q1 qb1 bdff
x2 vdd vss ro q1 q2 qb2 bdff
Bi qix vss V=v(vdd,vss)*hi(v(q1,vss)-v(vdd,vss)/2)
Ri qix qi 2k
Bq qqx vss V=v(vdd,vss)*hi(v(q2,vss)-v(vdd,vss)/2)
Rq qqx qq 2k
Cin ro vss 1.5f
.ends quad_div

.subckt clk_buf vdd vss in out
Bo x vss V=v(vdd,vss)*hi(v(in,vss)-v(vdd,vss)/2)
Ro x out 100
Cin in vss 1f
.ends clk_buf

.subckt fb_div vdd vss clk clkq fb
x1 vdd vss clk qb2 q1 qb1 bdff
x2 vdd vss clk q1 q2 qb2 bdff
Bo x vss V=v(vdd,vss)*hi(v(q1,vss)-v(vdd,vss)/2)
Ro x fb 2k
Cclk clk vss 1f
Cdummy clkq vss 1f
.ends fb_div

* flop with d high and an asynchronous reset
.subckt bdffr vdd vss clk rst q
Bm vss m I=200u*(v(vdd,vss)-v(m,vss))*lo(v(clk,vss)-v(vdd,vss)/2)*lo(v(rst,vss)-v(vdd,vss)/2)-200u*v(m,vss)*hi(v(rst,vss)-v(vdd,vss)/2)-10n*v(m,vss)
Cm m vss 1f
Rm m vss 1g
Bs vss s I=200u*(v(m,vss)-v(s,vss))*hi(v(clk,vss)-v(vdd,vss)/2)*lo(v(rst,vss)-v(vdd,vss)/2)-200u*v(s,vss)*hi(v(rst,vss)-v(vdd,vss)/2)-10n*v(s,vss)
Cs s vss 1f
Rs s vss 1g
Bq qx vss V=v(vdd,vss)*hi(v(s,vss)-v(vdd,vss)/2)
Rq qx q 2k
Cq q vss 1f
.ends bdffr

.subckt pfd vdd vss ref fb en up upb dn dnb
xu vdd vss ref rst qu bdffr
xd vdd vss fb rst qd bdffr
* reset delay about 50 ps
Band a vss V=v(vdd,vss)*hi(v(qu,vss)-v(vdd,vss)/2)*hi(v(qd,vss)-v(vdd,vss)/2)
Rd a ad 25k
Cd ad vss 2f
Brst rst vss V=v(vdd,vss)*max(hi(v(ad,vss)-v(vdd,vss)/2),off(v(en,vss)-v(vdd,vss)/2))
Bup up vss V=v(qu,vss)
Bupb upb vss V=v(vdd,vss)-v(qu,vss)
Bdn dn vss V=v(qd,vss)
Bdnb dnb vss V=v(vdd,vss)-v(qd,vss)
Cref ref vss 1f
Cfb fb vss 1f
.ends pfd

.subckt charge_pump vdd vss i_cp up upb dn dnb c4 c3 c2 c1 c0 vctrl
* diode stand-in, 0.3 V at the 8 uA input
Rdiode i_cp vss 37.5k
Bcode code vss V=16*on(v(c4,vss)-0.35)+8*on(v(c3,vss)-0.35)+4*on(v(c2,vss)-0.35)+2*on(v(c1,vss)-0.35)+on(v(c0,vss)-0.35)
Bunit unit vss V=v(i_cp,vss)/37.5k/8*1e6
* (16 + icp) units into vctrl, none at the rails
Bcp vss vctrl I=1u*v(unit)*(16+v(code))*(on(v(up,vss)-v(vdd,vss)/2)*off(v(vctrl,vss)-v(vdd,vss)+0.05)-on(v(dn,vss)-v(vdd,vss)/2)*on(v(vctrl,vss)-0.05))
Cup up vss 2f
Cupb upb vss 2f
Cdn dn vss 2f
Cdnb dnb vss 2f
.ends charge_pump

.subckt loop_filter vdd vss vctrl pre s1 s0
R1 vctrl c1 {15k*rscale}
C1 c1 vss {5p*cscale}
C2 vctrl vss {125f*cscale}
* tap 0.3, 0.5 or 0.7 x vdd through 500 ohm, to vctrl and to the C1 node
Btap tap vss V=v(vdd,vss)*(0.3+0.2*on(v(s0,vss)-v(vdd,vss)/2)*off(v(s1,vss)-v(vdd,vss)/2)+0.4*on(v(s1,vss)-v(vdd,vss)/2))
Bpre vss vctrl I=(v(tap,vss)-v(vctrl,vss))/500*on(v(pre,vss)-v(vdd,vss)/2)
Bpre1 vss c1 I=(v(tap,vss)-v(c1,vss))/500*on(v(pre,vss)-v(vdd,vss)/2)
.ends loop_filter

.subckt quad_monitor vdd vss en clk clkq i_mon s2 s1 s0 k5 k4 k3 k2 k1 k0 strobe out
Cclk clk vss 1.5f
Cclkq clkq vss 1.5f
Rdiode i_mon vss 75k
Rout out vss 1k
.ends quad_monitor

.subckt vc_window vdd vss en vctrl vc_low vc_high
* vc_low below 0.35 x vdd, vc_high above 0.65 x vdd, both low while en is low
Blow vc_low vss V=v(vdd,vss)*on(v(en,vss)-v(vdd,vss)/2)*off(v(vctrl,vss)-0.35*v(vdd,vss))
Bhigh vc_high vss V=v(vdd,vss)*on(v(en,vss)-v(vdd,vss)/2)*on(v(vctrl,vss)-0.65*v(vdd,vss))
.ends vc_window
