# model: kicked ring edges counted as periods

The first impulse sensitivity run at tt (band 21, 0.343 V, 24 kicks of 2 fC on the stage node a1) stopped on edges of a1 only 78 ps apart in a 156 ps cycle, so no edge index could be given by counting.
Cause: a kick that lands while a1 is near mid-supply pushes it across the threshold and the stage pulls it back, so the node crosses twice more within the kick's settling span.
Fix: edges inside the settling span after each kick are left out before any are counted, and each remaining edge takes its index from the whole number of periods since the one before. A kick moves the edges by at most 3 ps, far below half a period, so the count is exact.
