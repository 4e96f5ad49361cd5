# loop: settling run stalls at ff on the kit reference buffer

In the first whole `signoff run` of the split loop bench (commit 621f38b, clean clone), the settling run at ff, wire 1 stopped 3.3 ns in with "Timestep too small ... trouble with node xref.n_m0_g", the input network of the kit BUFx2 that drives ref into the pfd. It failed when the pfd reset the pump, 150 to 300 ps after a reference edge, where the step guard holds 5 ps steps. The other five corner and wire runs locked with the same deck.

Cause: trap integration rings on the buffer's sub-femtofarad parasitic nodes, and Newton then collapses the step. gear alone moved the stall to 8.3 ns (node xref.n_m0_s), a 200 Ohm source resistor ahead of the buffer to 8.3 ns as well, and first-order gear stalled at 3.1 ns in the bias.

Fix: when the settling run stops on a step that is too small, the bench runs it once more with gear and the guard's fine step halved to 2.5 ps, and prints settle_retries = 1; the first run's log is kept as settle_trap.log. Run by hand outside CI, that deck took the ff, wire 1 settling run to its end (53,775 steps), and so did trap with a 2.5 ps guard step. Corners that run clean keep trap and 5 ps.

In the clean-clone run of commit 583dc83 the retry locked at ff, wire 1 (settle_retries = 1, 53,775 steps, 19.5 CPU minutes for the settling run), but the bench's note quoted ngspice's message from the first run, and the sign-off tool read that as a failed run and gave lock, spur and model_agreement no value there. The note now names the kept log instead of quoting it.
