# ring_vco: operating point lost at ss and 0 °C

The once-off crossing at ss, 0 °C, wire 2 stopped at band 8: the transient operating point failed with "timestep too small" at xring.pm1 on the initial timepoint, and the bench's first operating point failed with quad_div attached.
Cause: with en low the starving stacks' inner nodes (pm, ps, nm, ns) sit between devices that are off, and quad_div's dynamic nodes float while ro is held; at ss and 0 °C the leakage that sets these nodes is smallest.
Fix: every transient of the ring bench starts from zero with uic, with en rising at 0.1 ns and the count starting at the second edge after 0.7 ns; the supply is read from the first run instead of an operating point. Decks that start ring_vco from an operating point with en low should do the same.
Run: ring bench at ss, 0 °C, 0.665 V, wire 2 (outside CI).
