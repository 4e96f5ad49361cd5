# quad_div: dummy load that was not a replica

Flop 1 takes its data from the dynamic output of flop 2 and flop 2 from the static output of flop 1, so each output carries one input stage and the other needs a dummy.
The first schematic used a plain inverter of the input stage's sizes as that dummy, without the clocked pmos between the pull-up and the internal node.
The schematic chain bench (BUFx2 at 6.4 GHz, quad_div, two clk_buf, fb_div, 100 fF loads; tt, wire 1) showed qi rising 0.37 ps after qq, and a rising-edge error of -0.32 degrees at clk.
Cause: the inverter's output swings against the data input, while the real stage's internal node is cut off by the clocked device for half the period, so the gate charge of the two loads differs.
Fix: the dummy is now a copy of the input stage, clocked by ro like the real one. The same run gives a rising-edge error of -0.04 degrees.
A further copy of the second-stage gate on the dummy's internal node changed nothing measurable and was left out.
