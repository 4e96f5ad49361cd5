# loop: loop closed before the pump's bias settled

The first bench closed the loop 5 ns after en rose. With the transistor charge_pump and the other cells behavioural (tt, wire 1), vctrl fell for the first 20 reference cycles although fb started 100 ps late, the phase error grew from 100 to 489 ps, and the loop settled only after 332 ns, with 1.6 ps of spread left in the last 16 cycles.
Cause: the pump's mirror input carries 1 pF and is charged by the 8 µA unit; with the transistor bias, which itself starts in about 10 ns, i_cp reaches its final 0.263 V only after about 60 ns. Until then the up and down currents are neither right nor equal.
Fix: the bench closes the loop on the first fb edge after 32 reference cycles (80 ns), the length of the architecture's bias step. A bias and pump run (tt, wire 1) gives i_cp within 0.05 mV of its final value at 80 ns.
