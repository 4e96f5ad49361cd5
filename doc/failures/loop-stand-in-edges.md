# loop: stand-in edges snapped to the time step

The first behavioural stand-ins switched their flops and buffers through tanh thresholds 10 mV wide, so each edge passed in under a picosecond and its time was fixed by the 2 ps maximum step.
The closed loop at tt (bench/loop.py with tests/cases/behavioural_cells.spice, wire 1, 2 ps step) showed fb edges jumping by one step from cycle to cycle: the clk period alternated between 624.0 and 626.0 ps, and the fb-to-ref spread over the last 16 cycles was 2.01 ps, so the loop read unlocked.
Next to the kit buffer that drives ref, the same thresholds also took Newton 22 iterations a time point.
Fix: thresholds 100 mV wide on every clocked path, flop and output time constants of 10 ps, and sharp thresholds kept only for static controls (band, icp, pre, en) and the pump switches. The clk period spread in a ring and divider run fell to 0.08 ps, and the same closed loop locks with a spread of 0.02 ps.
