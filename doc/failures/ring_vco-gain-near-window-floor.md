# ring_vco: gain falls near the bottom of the control window, bandwidth below 15 MHz

The model bench's loop budget misses bandwidth_low (at least 15 MHz) wherever a band locks near 0.20 V (model bench, schematic, `signoff sim signoff/indaq.toml model`):

| Run | bw_min_mhz | Lowest point | vctrl | Kvco at lock | Secant from D | icp |
|---|---|---|---|---|---|---|
| tt, wire 1 | 13.12 | 375 MHz, band 22 | 0.205 V | 3.50 GHz/V | 4.71 GHz/V | 3 |
| tt, wire 2 | 12.44 | | | | | |
| ss, wire 1 | 15.26 (met) | | | | | |
| ss, wire 2 | 13.48 | 325 MHz, band 26 | 0.205 V | 2.57 GHz/V | 3.42 GHz/V | 12 |
| ff, wire 1 | 13.12 | 350 MHz, band 10 | 0.200 V | 3.50 GHz/V | 5.08 GHz/V | 1 |
| ff, wire 2 | 13.75 | | | | | |

Lock points from about 0.25 V up give 15 to 23 MHz at every corner, and the phase margin stays at 65 degrees or more.

Cause: the ring's gain falls as vctrl nears 0.20 V. Band 13 at tt, wire 1 (steady ring runs, schematic) gives 3.03 GHz/V from 0.20 to 0.25 V, 3.83 from 0.25 to 0.30 V and 4.41 from 0.30 to 0.40 V. The logic sets icp from the count difference between 0.3 and 0.7 x vdd, the secant, so at a lock point near 0.20 V R x Icp x Kvco ends 25 to 31% below its aim; the budget allows 8% for the gain at the lock point against the secant.

Fix: the logic's pump code now aims R x Icp x Kvco at a 16.9 MHz crossover instead of 13.5 MHz (K = 2,029,750), so the low lock points stay above 15 MHz and the high ones below 30 MHz. With it the model bench gives bw_min_mhz / bw_max_mhz of 16.59 / 28.97 (tt, wire 1), 16.00 / 29.25 (tt, wire 2), 20.32 / 27.49 (ss, 1), 17.21 / 28.28 (ss, 2), 15.84 / 27.84 (ff, 1) and 16.65 / 28.73 (ff, 2), and the phase margin stays at 65.6 degrees or more (`signoff sim signoff/indaq.toml model --corner C` at commit 0ffe9a1, schematic). The margins are 5.6% at the low end and 2.5% at the high end. A gain count on taps that bracket the lock point, or a V-to-I whose gain holds within 8% of the secant down to 0.20 V, would narrow the spread; neither is built.
