# ring: a stopped code read as the code before it

With a stand-in ring_vco stopped at band code 9, the ring bench gave band 9 the frequencies of band 8, printed fmin_ghz, fmax_ghz and overlap_pct = 11.6%, within the row, and exited 0.
Cause: a meas that finds no edge sets nothing; the line that uses it then fails with an error that the control script steps over, so the periods of the code before stay in place.
Fix: each meas result is cleared before its meas and checked after it. A code whose edges miss their windows runs again with windows twice and then four times as long; if they still miss, or the low-control window still runs past the control step, the run ends with exit 1 and prints no figures. The reruns let the planted fault band_overlap, whose code 8 is 37% slower than code 7, be measured: overlap_pct = -9.5% at tt, wire 1. The bench lists ta, tb, tc and te in may_fail, since it checks them itself.
Test: tests/test_ring_bench.py runs the bench on the stand-in, on a copy with the planted fault tests/faults/ring_dead_code.patch, on a copy whose code 20 runs at 0.6 of its speed, which must be measured, and on one whose code 20 runs at a tenth of its speed below mid control, which must fail.
