* stand-ins for ring_vco, quad_div and the kit inverter in the ring bench's test
* ring: 2.9 GHz x 1.044^code x (1 + 0.65 x (vctrl - 0.35 V)), so vlow 0.20 V and vhigh 0.50 V at 0.7 V give
* fmin 2.617 GHz (code 0), fmax 12.09 GHz (code 31) and an overlap of 16.48% between every pair of codes
.func hi(x) {0.5*(1+tanh((x)/0.1))}
.func lo(x) {0.5*(1-tanh((x)/0.1))}
.func on(x) {0.5*(1+tanh((x)/0.02))}

.subckt ring_vco vdd vss en vctrl b4 b3 b2 b1 b0 ro
Bcode code vss V=16*on(v(b4,vss)-0.35)+8*on(v(b3,vss)-0.35)+4*on(v(b2,vss)-0.35)+2*on(v(b1,vss)-0.35)+on(v(b0,vss)-0.35)
Bfreq fctl vss V=2.9*pow(1.044,v(code,vss))*(1+0.65*(v(vctrl,vss)-0.35))
* phase in cycles on 1 nF: the current in A is the frequency in GHz
Bph vss ph I=(time>0)*v(fctl,vss)*on(v(en,vss)-v(vdd,vss)/2)
Cph ph vss 1n
Rph ph vss 1g
Bro ro vss V=v(vdd,vss)*0.5*(1+tanh(-cos(6.283185307*v(ph,vss))/0.3))
.ends ring_vco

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

* kit inverter stand-in: the kit cell with its parasitic network costs ten times the rest of this deck
.subckt INVx1_ASAP7_75t_R VSS VDD A Y
Bb yx VSS V=v(VDD,VSS)*on(v(VDD,VSS)/2-v(A,VSS))
Rb yx Y 1k
Cb Y VSS 0.5f
.ends INVx1_ASAP7_75t_R
