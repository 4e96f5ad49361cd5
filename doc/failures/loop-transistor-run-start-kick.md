# loop: vctrl kicked when the ring and the pfd started in a split run

With the supplies fixed, the transistor run (tt, wire 1) still moved vctrl from its preset 0.3475 V to 0.3376 V at time zero and to 0.3338 V by 0.5 ns, and it had climbed back only to 0.3435 V when the loop closed at 6.5 ns; the ring ran at 157.5 ps a period against 156.25 ps and fb drifted late faster than the pump could pull it. The settling run, with no ring, showed the same fall to 0.333 V from the pfd alone, and stopped at its open-loop check (vctrl 8.9 mV from the preset).
Cause: the ring, quad_div, buffers, fb_div and the pfd started from 0 V, and their start-up coupled charge into vctrl through the ring's control input and the pump's switches; fb_div also gave two short pulses in the first 1.3 ns, so the close had to wait for a whole fb period after 1.5 ns.
Fix: the ring measurement records the state of its centre point 0.4 ns ahead of an fb edge, whose ring, quad_div, buffers and fb_div run at the preset band and control voltage, and a 1.5 ns run of bias, pfd, pump and filter with vctrl held and the pfd reset gives the pfd's state; the split runs start from these with the operating point around them (see loop-preset-supply-step). The ring and the dividers then run from the first picosecond, fb first rises 0.4 ns into the run, and the loop closes on that first fb edge (the failure note on the split bench's CPU budget).
