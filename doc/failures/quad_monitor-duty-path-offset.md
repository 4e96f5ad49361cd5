# quad_monitor: duty readings differ under mismatch

make monitor at commit fd75f5c (schematic, three seeds at ±10°) read 2.693° at ss, wire = 1 and 1.969° at tt, wire = 2, against at most 1.5; without mismatch every case read within 0.7°.

Cause: the worst case at both is seed 2 at +10°. Its clk and clkq duty measure 49.67% and 49.66%, but the clk-alone and clkq-alone readings (sel 110 and 111) come out 2 codes apart, because they pass through different selector legs whose devices carry different draws. The quadrature code takes twice that difference, 1.4°, on top of the 4.1% gain error of the difference readings (quad_monitor reading gain). At −10° the same offset partly cancels the gain error, so the error is one-sided.

Fix: not made. The duty readings must share one leg, for example by reading clk and clkq alone through the same selector input, or by reading each on both legs and averaging; the monitor row stays open.

Fix, in part: 4-fin first-level selectors, with the changes of quad_monitor: filter load, selector mismatch and comparator level under mismatch, which records the figures.
