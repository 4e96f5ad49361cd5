# loop: Newton held up by quiet sources

The closed loop with the transistor ring_vco and the other cells behavioural (tt, wire 1, 2 ps step) took 12 Newton iterations a time point and 17.4 CPU minutes; with the transistor quad_div instead, steps fell to 0.24 fs after pfd_en rose and the run stalled at 5.1 ns.
Cause: trap rings in the parasitic networks of the kit buffer that drives ref, at about 5 pA on the branch currents of its bench supply and of the reference source. While the buffer is quiet these currents are near zero, so the default abstol of 1 pA is the whole tolerance and Newton never meets it.
Fix: abstol = 1e-10 in every deck of the bench; node voltages keep their 1 µV tolerance. A run of the stalled deck to 4.6 ns fell from 113 s and 31 iterations a point to 1.7 s and 3.3. Damped trap (xmu = 0.49) gave 6.6 s.
