# quad bench: ring run rejected on its last step at ss and 0 °C

At the crossing of slow process and cold (ss models, 0.665 V, 0 °C, rscale = cscale = 1.2, wire 1) the quad bench stopped before its first seed. Band 15 at mid control runs below 6.4 GHz there, so the bench's first ring run held too few edges and ran again twice as long, to 3243.750 ps. ngspice reached that time and then tried a last step of 3e-24 s, reported "Timestep too small" on a band source and aborted.

Cause: a stop time off the grid of the largest step (2.5 ps) left a remainder below the smallest step ngspice accepts. The same deck ran to its end with a stop of 3245 ps in 1,318 steps.

Fix in the bench: every deck's stop time is rounded up to a whole number of largest steps.

Run: `signoff sim signoff/indaq.toml quad --corner ss --at wire=1 --at temp=0` (outside CI, through `make crossings`).
