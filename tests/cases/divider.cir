divider ramp
vdd vdd 0 pwl(0 0 1n 0.7)
xdut vdd 0 div
.subckt div a g
r1 a mid 1k
r2 mid g 1k
.ends
.control
op
tran 100p 1n
write divider_bin.raw
write divider_two.raw op1.all tran1.all
write divider_op.raw op1.all
set filetype=ascii
write divider_asc.raw
.endc
.end
