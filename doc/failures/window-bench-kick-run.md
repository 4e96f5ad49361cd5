# window bench: the kick run's step and the dc sweeps' convergence

The kick run, vctrl ramped through a threshold behind loop_filter's R, C1 and C2, stopped with "Timestep too small" at the instant the cell's output switched, naming the cell's enable inverter output (xw.enb), with a largest step of 0.5 ns and again with 50 ps at tt. A 2 ps step ran to its end, and the enable node moved by under 4 µV about the edge. At 20 ps the run passed at tt and ss but stalled at ff, wire 1, on the low threshold; with chgtol = 1e-17 it passed at ff and stalled at ss, wire 2 with 50 ps, and at ff with 20 ps on the other direction. Neither method, abstol, reltol, vntol, gmin, rshunt nor a capacitor of up to 10 fF on the enable node removed the stall; each moved it to another run or none. The cause was not found.

Fix in the bench: each direction has its own run of 250 ns, and a run that stalls runs once more at 13 ps and then at 8 ps, its first log kept as NAME_stalledN.log and the retry noted on the bench's output. A run that stalls at 8 ps fails the bench.

The dc sweeps first loaded each output with the kit's DFFHQNx1, the synchroniser's flop; its parasitic network left a point near the high threshold without an operating point at tt. A kit INVx1 now stands for the flop's D input in the kick runs, and the dc sweeps, where a gate load draws nothing, have none. With the default 100 iterations a dc point, one mismatch seed at tt still found no solution on the high threshold; itl2 = 500 solves every seed at tt, ss and ff. Each output flips within one sweep step, so the points about it are found by gmin stepping, and together with the operating point at the start of each sweep they take most of the bench's CPU time; gminsteps of 0 or 3 halved it but left two seeds at tt without a solution.

Runs: the window bench and its decks at tt, ss and ff, wires 1 and 2, outside sign-off and through signoff sim.
