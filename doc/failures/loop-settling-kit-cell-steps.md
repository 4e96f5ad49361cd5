# loop: settling run stalled in the kit cells after each edge

With the transistor bias, pfd, pump and filter (tt, wire 1) and the step guard holding 3.1 ps only 100 ps after a rising edge and 40 ps after a falling one, the settling run stopped with "timestep too small" at xref.n_m0_g, the reference buffer's input, first at 1.80 ns and, as the windows grew, at 2.07, 3.29 and 6.84 ns.
Each stop came on the first long step after a window closed: after the pfd enable rose (not yet guarded), 160 ps after a rising fb edge, and 80 ps after a falling reference edge, where a node inside the up flop moved by 0.36 V in one 13.6 ps step as its master latch turned.
The stop time did not move with gear integration, rshunt = 1e12 or a 10 ps largest step, and chgtol = 1e-18 passed but took 55 s a reference cycle.
Cause: the pfd answers a rising edge 80 to 110 ps later and resets some 60 ps after that, and its flops' master latches turn 60 to 100 ps after a falling clock; a step of 6 ps or more across either leaves Newton no solution in the kit cells' parasitic networks.
Fix: the guard holds the step from 15 ps before each edge to 250 ps after a rising and 150 ps after a falling one, and over the pfd enable, and lets it grow again without a jump.
