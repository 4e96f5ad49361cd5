# monitor bench: the gate's source moved the filter's level with the step

The split monitor bench drives quad_monitor's slow part (filter, ladder, comparator, latch) from y with the gate's Thevenin source recorded in run A. Its first forms failed on CPU or on the filter's level.

1. One PWL of the recorded period, repeated. ngspice cuts the step to a tenth of the next interval after every breakpoint, so each knot costs four to five steps: 22 knots a period (knots chosen to 30 mV) took about 200 steps a simulated ns, about 60 CPU seconds a case against the bench's budget of about 15.
2. The period's Fourier series to the fifth harmonic of clk, in a B source behind R_out. It sets no breakpoints, but the filter then integrates the ripple from the source's values at the solver's steps. With steps of 50 ps, laid out the same way in every reference cycle by the reference and bridge edges, that sum is biased: at tt, wire 1, zero skew, y sat at 0.33311 V on sel 000 against a source mean of 0.33128 V (0.7 LSB), and run B read 011 and 111 one code above the full bench.

Fix: the source enters as a Norton pair. The reading's mean drives y through R_out from a constant, and the ripple enters as the charge of a 0.1 fF capacitor from y to a node at the ripple's integral over that capacitance, continuous across each sel change. Trapezoidal integration keeps a capacitor's charge exactly, and the filter has no other DC path, so its level is the source's mean whatever the step: y, f1 and fout sat within 0.02 mV of the four readings' means in the same case, and the codes matched the full bench's (38, 37, 37, 37).

A whole-transistor run of one selection for 45 ns at tt, wire 1 (zero skew, the filter settled from its preset) put fout at 0.33310 V on sel 011 and 0.33358 V on sel 111, against run A's predicted 0.33304 and 0.33352 V, 0.02 LSB apart.
