* stand-in quad_monitor with a fixed filtered mean for each sel and an ideal comparator,
* and a delay-free clk_buf, for the monitor bench's sequencing test
.subckt quad_monitor vdd vss en clk clkq i_mon s2 s1 s0 c5 c4 c3 c2 c1 c0 strobe out
* means (96 + code + 0.5)/256 for codes 45, 20, 33 and 30 on sel 000, 011, 110 and 111
Bm m vss V={vdd} * ((v(s2) > {vdd / 2}) ? ((v(s0) > {vdd / 2}) ? 126.5 : 129.5) : ((v(s0) > {vdd / 2}) ? 116.5 : 141.5)) / 256
Bt t vss V={vdd} * (96 + 32 * (v(c5) > {vdd / 2}) + 16 * (v(c4) > {vdd / 2}) + 8 * (v(c3) > {vdd / 2})
+ + 4 * (v(c2) > {vdd / 2}) + 2 * (v(c1) > {vdd / 2}) + (v(c0) > {vdd / 2})) / 256
Bo o vss V=((v(en) < {vdd / 2}) || (v(m) > v(t))) ? {vdd} : 0
Ro o out 1k
Co out vss 1f
Rb i_mon vss 75k
Rm m vss 1meg
Rt t vss 1meg
.ends quad_monitor
.subckt clk_buf vdd vss in out
Eb out vss in vss 1
.ends clk_buf
