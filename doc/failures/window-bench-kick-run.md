# window bench: the kick run's step and the dc sweeps' convergence

The kick run, vctrl ramped through a threshold behind loop_filter's R, C1 and C2, stopped with "Timestep too small" on the cell's enable inverter output (xw.enb) at the instant its output switched, with a largest step of 0.5 ns and again with 50 ps at tt; changing method, abstol, reltol, gmin or rshunt moved the stop by at most one switching. With 20 ps it runs to its end at tt, ss and ff. The ramp is split into one run a direction, 250 ns each, so that the short step does not take the run past 2 CPU minutes.

The dc sweeps first loaded each output with the kit's DFFHQNx1, the synchroniser's flop; its parasitic network left a point near the high threshold without an operating point at tt. A kit INVx1 now stands for the flop's D input in the kick runs, and the dc sweeps, where a gate load draws nothing, have none. With the default 100 iterations a dc point, one mismatch seed at tt still found no solution on the high threshold; itl2 = 500 solves every seed at tt, ss and ff.

Runs: the window bench and its decks at tt and ss, wire 1, outside sign-off.
