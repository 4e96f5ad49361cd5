* stand-ins for the quad bench: a behavioural ring and divider, clkq made late by a slower output path
* each cell that takes mismatch holds a kit inverter as a gate load only, so its timing barely moves with it
.param skew_r=0
.func hi(x) {0.5*(1+tanh((x)/0.1))}
.func lo(x) {0.5*(1-tanh((x)/0.1))}
.func on(x) {0.5*(1+tanh((x)/0.02))}

.subckt ring_vco vdd vss en vctrl band[4] band[3] band[2] band[1] band[0] ro
* 2.9 to 11 GHz over the codes at 0.35 V, Kvco/f = 0.65 per volt
Bcode code vss V=16*on(v(band[4],vss)-0.35)+8*on(v(band[3],vss)-0.35)+4*on(v(band[2],vss)-0.35)+2*on(v(band[1],vss)-0.35)+on(v(band[0],vss)-0.35)
Bfreq fctl vss V=2.9*pow(1.044,v(code,vss))*(1+0.65*(v(vctrl,vss)-0.35))
* phase in cycles on 1 nF: the current in A is the frequency in GHz; the bench starts every
* run from zero or from initial conditions on every node, so the phase needs no hold at time 0
Bph vss ph I=v(fctl,vss)*on(v(en,vss)-v(vdd,vss)/2)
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

* one output path: an RC and a level restorer
.subckt bpath vdd vss a y r=100
Bs s vss V=v(vdd,vss)*hi(v(a,vss)-v(vdd,vss)/2)
Rs s l {r}
Cl l vss 10f
Bo o vss V=v(vdd,vss)*hi(v(l,vss)-v(vdd,vss)/2)
Ro o y 2k
.ends bpath

* a kit inverter on a node, its output unused
.subckt fetload vdd vss a
Nn o a vss vss nmos_lvt nfin=2
Np o a vdd vdd pmos_lvt nfin=2
Co o vss 0.1f
.ends fetload

.subckt quad_div vdd vss ro qi qq
x1 vdd vss ro qb2 q1 qb1 bdff
x2 vdd vss ro q1 q2 qb2 bdff
xi vdd vss q1 qi bpath r=100
xq vdd vss q2 qq bpath r={100+skew_r}
xl vdd vss ro fetload
.ends quad_div

.subckt clk_buf vdd vss in out
Bo x vss V=v(vdd,vss)*hi(v(in,vss)-v(vdd,vss)/2)
Ro x out 100
xl vdd vss in fetload
.ends clk_buf

.subckt fb_div vdd vss clk clkq fb
x1 vdd vss clk qb2 q1 qb1 bdff
x2 vdd vss clk q1 q2 qb2 bdff
Bo x vss V=v(vdd,vss)*hi(v(q1,vss)-v(vdd,vss)/2)
Ro x fb 2k
xl vdd vss clk fetload
xlq vdd vss clkq fetload
.ends fb_div

.subckt quad_monitor vdd vss en clk clkq i_mon sel[2] sel[1] sel[0] code[5] code[4] code[3] code[2] code[1] code[0] strobe out
xl vdd vss clk fetload
xlq vdd vss clkq fetload
Rb i_mon vss 75k
Ro out vss 1meg
.ends quad_monitor
