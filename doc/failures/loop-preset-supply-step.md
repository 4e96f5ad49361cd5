# loop: preset pump bias lost to the supply step at time zero

The first transistor run of the split bench (tt, wire 1) preset every net of bias, charge_pump and loop_filter from the pump's operating point (vbp 0.4205 V), yet vctrl fell by 9 mV over ten reference cycles while fb ran late and its error grew from 10 to 157 ps; at each reference edge vctrl rose by only 0.2 mV.
Cause: under uic every node without an initial condition starts at 0 V, the supply too, so the 1 pF from vbp to vdd and the 50 fF from the bias's pg to vdd were charged to the preset alone; when the supply came up in the first step vbp went to 1.118 V and pg to 0.936 V, and the up current was off for nanoseconds, as in the start-up failure of the pump's bias.
Giving the supplies an initial condition at their level fixed vbp but left Newton crawling at 0.03 ps steps from 13 ps on in the settling run, since every node without a preset then started 0.7 V away from its supply.
Fix: the settling and transistor runs no longer use uic. Every net of bias, pfd (with its kit cells' device nodes), pump and filter, the reference buffer's, and in the transistor runs the ring's, quad_div's, buffers' and fb_div's, is held by .ic, so the operating point around them has a solution even with the TSPC and kit-cell nodes, and the transient starts from it: in the settling run vctrl moved 0.3 mV in the first 100 ps.
