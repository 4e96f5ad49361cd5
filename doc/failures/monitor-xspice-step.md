# monitor bench: step control with the d_cosim bridges

The monitor bench runs mon_seq through d_cosim, whose bridges are XSPICE A devices. With any A device in a deck ngspice lowers trtol from 7 to 1 for the whole deck. At tt, wire 1, with a largest step of 8 ps, the first deck took about 1.2 CPU seconds a simulated nanosecond against 0.7 for the same analog deck without the bridges.

Restoring trtol with `set xtrtol=7` stalled the step 1.57 ns into the tt, wire 1 run, on the first inverter of clk_buf (node xci.b1), as reset rose through the bridge. With `set xtrtol=3` and 8 ps the step stalled in two cases about 1 ns after a strobe, as the comparator resolved (89.5 ns into the 51% duty case, 102.0 ns into the zero-skew case); ngspice named no node.

Fix: `set xtrtol=3` and a largest step of 4 ps, with which both cases ran past those points. A case whose step still stalls is run once more at 2.5 ps, its first log kept beside it; the bench's note names that log and does not quote ngspice, whose message in the output would void the run.
