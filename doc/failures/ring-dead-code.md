# ring: a stopped code read as the code before it

With a stand-in ring_vco stopped at band code 9, the ring bench gave band 9 the frequencies of band 8, printed fmin_ghz, fmax_ghz and overlap_pct = 11.6%, within the row, and exited 0.
Cause: a meas that finds no edge sets nothing; the line that uses it then fails with an error that the control script steps over, so the periods of the code before stay in place.
Fix: each meas result is cleared before its meas and checked after it. A code with a missing edge, or whose low-control window runs past the control step, ends the run with exit 1 and prints no figures.
Test: tests/test_ring_bench.py runs the bench on the stand-in, on a copy with the planted fault tests/faults/ring_dead_code.patch, and on a copy whose code 20 runs at half speed below mid control.
