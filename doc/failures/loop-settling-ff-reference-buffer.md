# loop: settling run stalls at ff in the pfd's reset

In the first whole `signoff run` of the split loop bench (commit 621f38b, clean clone), the settling run at ff, wire 1 stopped 3.3 ns in with "Timestep too small ... trouble with node xref.n_m0_g", the input network of the kit BUFx2 that drives ref into the pfd. It failed when the pfd reset the pump, 150 to 300 ps after a reference edge, where the step guard holds 5 ps steps. The other five corner and wire runs locked with the same deck.

The first fix ran the settling run once more with gear and a 2.5 ps guard step when trap stalled, and printed settle_retries = 1. In the clean-clone run of commit 583dc83 that retry locked at ff, wire 1 (53,775 steps, 19.5 CPU minutes for the settling run alone), and its note quoted ngspice's message from the first run, so the sign-off tool judged none of that run's loop figures; the note now names the kept log (settle_trap.log) instead.

Cause: the node ngspice names is not where the step fails. With every node saved, the last accepted 5 ps step took the pfd's clr_d (its reset delay buffer, a kit BUFx2) from 0.05 to 0.38 V as the reset released, about 290 ps after the reference edge of the first cycle, and no step after it converged, down to 2.5e-22 s. The same stall came at the same time with the default solver, with itl4 = 100, with pivtol and pivrel lowered, and with cshunt = 1e-18. Changing the reference buffer moved the stall only: with the buffer's schematic form (no parasitic network) in its place the run stalled at 15.7 ns, and at 3.2 and 5.8 ns when damped trap (xmu = 0.4) or gear was added; with the kit buffer, gear stalled at 8.3 ns and chgtol = 1e-16 at 3.2 ns. The pfd's kit cells switch fastest at ff and 0 °C, and a 5 ps step across their 10 to 15 ps edges leaves trap no solution.

Fix: the guard's step is set at the corner to two thirds of the fb edge's 20-80% rise at the pfd input, which the ring measurement gives, and at most 5 ps. At tt and ss (7.7 ps and more) that stays 5 ps; at ff, wire 1 (6.2 ps) it is 4.1 ps. Run alone over the first 20 reference cycles of the ff, wire 1 deck, 4.09, 4 and 3.3 ps all ran clean, and their phase errors agree within 1 ps. The retry with gear and half the step stays as a safety net and still prints settle_retries = 1 when it runs.
