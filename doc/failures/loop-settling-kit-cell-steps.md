# loop: settling run stalled in the kit cells after each edge

With the transistor bias, pfd, pump and filter (tt, wire 1) and the step guard holding 3.1 ps only 100 ps after a rising edge and 40 ps after a falling one, the settling run stopped with "timestep too small" at xref.n_m0_g, the reference buffer's input, first at 1.80 ns and, as the windows grew, at 2.07, 3.29, 6.84 and 350.8 ns.
Each stop came on the first long step after a window closed: after the pfd enable rose (not yet guarded), 160 ps after a rising fb edge, 80 ps after a falling reference edge, where a node inside the up flop moved by 0.36 V in one 13.6 ps step as its master latch turned, and, once locked, 276 ps after the reference edge while up and dn were still falling.
The stop time did not move with gear integration, rshunt = 1e12, the default solver or a 10 ps largest step; chgtol = 1e-18 passed but took 55 s a reference cycle; 8 ps steps inside the windows stopped at 5.6 ns.
Cause: the pfd answers a rising edge 80 to 130 ps later and its outputs are low again some 270 ps after the later edge, and its flops' master latches turn 60 to 100 ps after a falling clock; a step of 6 ps or more across either leaves Newton no solution in the kit cells' parasitic networks.
Fix: the guard holds the step at 5 ps from 15 ps before each edge to 450 ps after a rising and 200 ps after a falling one, and over the pfd enable, and lets it grow again without a jump. Open: the settling run then takes about 250 steps a reference cycle and 38,900 steps in all at tt, 14.8 CPU minutes, which alone is over the bench's 15-minute budget. In the runs of the failure note on the split bench's CPU budget it takes about 200 steps a cycle (30,883 at tt, wire 1, 11.4 CPU minutes).
