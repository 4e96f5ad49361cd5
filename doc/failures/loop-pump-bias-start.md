# loop: loop closed before the pump's bias settled

The first bench closed the loop 5 ns after en rose. With the transistor charge_pump and the other cells behavioural (tt, wire 1), vctrl fell for the first 20 reference cycles although fb started 100 ps late, the phase error grew from 100 to 489 ps, and the loop settled only after 332 ns.
Closing after 32 reference cycles (80 ns) fixed that run, since the stand-in bias gives its 8 µA at once, but not the one with the transistor bias: there vctrl again fell by 2.6 mV on the first cycle and the error grew by 12 ps a cycle.
Cause: the pump's up sources are biased from vbp, a node on 1 pF held by a replica loop. A bias and pump run from en rising (wire 1) gives i_cp settled at about 80 ns at tt, but vbp at 0.61 V at 80 ns, against 0.426 V final, and settled only at about 190 ns at tt and 240 ns at ss; until then the up current is off. A pfd and pump run with ref 100 ps ahead of fb gave 164 ps of up and 57 ps of dn, and 1.1 fC of net charge out of vctrl a cycle.
Fix in the bench: the loop closes on the first fb edge after 100 reference cycles (250 ns); the calibration sequence of the architecture closes the loop about 300 cycles after en. Open: the pump's start-up is longer than the architecture's 32-cycle bias step, and each transistor loop run spends 250 ns of its time waiting for it.
