# loop: preset pump bias lost to the supply step at time zero

The first transistor run of the split bench (tt, wire 1) preset every net of bias, charge_pump and loop_filter from the pump's operating point (vbp 0.4205 V), yet vctrl fell by 9 mV over ten reference cycles while fb ran late and its error grew from 10 to 157 ps; at each reference edge vctrl rose by only 0.2 mV.
Cause: under uic every node without an initial condition starts at 0 V, the supply too, so the 1 pF from vbp to vdd and the 50 fF from the bias's pg to vdd were charged to the preset alone; when the supply came up in the first step vbp went to 1.118 V and pg to 0.936 V, and the up current was off for nanoseconds, as in the start-up failure of the pump's bias.
Fix: the split decks give every supply and static control an initial condition at its level; vbp then starts at 0.422 V.
