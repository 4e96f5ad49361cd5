# quad_monitor: unequal A and B path depths

The first schematic took input A through one tristate stage and input B through two. Every high pulse of the XOR starts on an A edge and ends on a B edge, so each pulse was widened by the extra B stage, twice a period.
At tt, 0.70 V, 25 °C, wire 1, with clk and clkq from BUFx2 cells at 1.6 GHz and 90°, the XOR(clk, clkq) reading gave 0.305 V at the filter output, a mean of 0.565 instead of 0.5, which is 12° of the ±22° range lost to an offset.
The offset cancels in the difference of the two quadrature readings, but a 10° skew then pushed the reading to the top of the reference range.
Fix: an always-on tristate (ta2) puts input A through two stages like input B, and the gate became an XNOR so that the filtered polarity is unchanged. With the 1-fin tristates of the input-load fix, the same run reads 0.330 V, a mean of 0.529; the remainder is common to all readings, since clk alone also reads 0.522.
