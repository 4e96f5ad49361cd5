# quad_monitor: difference gain 5% above 4/T

The difference of the two quadrature readings, sel 000 minus sel 011, should move by 4/T of the XOR mean per second of skew, 0.0111 per degree. At tt, 0.70 V, 25 °C, wire 1, with clk and clkq from BUFx2 cells at 1.6 GHz and skews of −10°, 0 and +10°, the filter output gave 0.01168 per degree on both sides of zero, 5.1% high, and an offset of −0.6° at zero skew. The code search gave −33, −2 and +28 codes, which is −11.6°, −0.7° and +9.8°.
The offset is about half the complement inverter's delay, which only the 011 reading carries. The cause of the gain is not found; the suspected path is feedthrough from the clock on a disabled tristate's data gate into the shared mux node, whose timing moves with the skew.
Not fixed in the first cut.
