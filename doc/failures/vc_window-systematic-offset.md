# vc_window: systematic offset of the comparators at ss

The first cut used lvt devices throughout, with 32-fin mirrors and a second stage of 2 fins into a 2-fin current source. Its thresholds, against the ladder's 0.35 and 0.65 × vdd, were off by +3.8 / −4.3 mV at tt, +8.5 / −12.9 mV at ss and +3.5 / −4.0 mV at ff (low / high), all towards the middle of the window, which narrowed the gap between them before any mismatch.

Cause: the second stage ran at 16 times the mirror's current density, so the first stage's output had to move far from the diode's voltage before it switched, and at ss, 105 °C the lvt mirror diodes sat at a |Vgs| of 52 mV, under 4 kT/q of drain voltage, so the mirror no longer copied its current.

Fix: rvt mirrors, tails and bias diodes, which hold the diodes at 0.1 V or more at ss, and a second stage at the mirror's current density (a quarter-unit load, the input device half the mirror's fins). The same sweep gives −0.25 / −0.2 mV at tt, −1.0 / +0.6 mV at ss and −0.5 / 0 mV at ff.

Runs: dc sweeps of vctrl through a prototype of the cell without mismatch at tt, ss and ff, wire 1, outside sign-off.
