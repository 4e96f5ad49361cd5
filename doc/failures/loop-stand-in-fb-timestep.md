# loop: stand-in fb edges stepped over in the settling run

The first settling run drove fb from a behavioural source, a tanh of the stand-in ring's integrated phase, with a largest step of 50 ps, since only the reference and fb edges need fine steps.
With the behavioural cells (tt, wire 1) the first phase error read 110.4 ps for a placed 100 ps, and fb edges fell up to 17 ps from where the phase put them: the simulator crossed each edge in one 37 to 44 ps step.
A 10 Ω, 1 pF guard on fb did not help, because the truncation error tolerance grows with the capacitor current that the stepped-over edge itself causes; neither did chgtol = 1e-20.
XSPICE d_osc with a dac_bridge placed its edges on breakpoints, but its own phase drifted by 0.004 cycles (10 ps) after a 30 mV control step.
An altered PWL fb source, placed a cycle ahead from the phase, did not chain its breakpoints after the alter.
Fix: a Verilog-A device, bench/split_guard.va, compiled by openvaf into the run folder, reads the stand-in's phase and bounds the step with $bound_step near every fb and reference edge. The same deck then placed the first error at 99.88 ps and locked with a spread of 0.046 ps.
Guarding the falling fb edge matters too: without it the behavioural pfd's flop took a falling fb edge crossed in one 200 ps step as a clock and held dn high for 1.25 ns.
