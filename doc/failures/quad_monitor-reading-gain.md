# quad_monitor: difference gain above 4/T

The difference of the two quadrature readings, sel 000 minus sel 011, should move by 4/T of the XOR mean per second of skew, 0.0111 per degree. In the first cut, at tt, 0.70 V, 25 °C, wire 1, with clk and clkq from BUFx2 cells at 1.6 GHz, it moved 5.1% more, with an offset of −0.6° at zero skew.

The monitor bench's first run (tt, wire 1, commit f4ad025, 12 cases) missed the monitor row: 1.72° at seed 3 with clkq 10° early, 1.59° at seed 2. Its nominal cases read −1.26°, −0.99°, −0.36°, −0.09° and +0.19° off at −10°, −5°, 0°, +5° and +10°: a gain 7% high and an offset near −0.5°, on top of the quantization of the formula, whose floors give up to ±1 LSB on the XOR difference and ±2 on the doubled duty term, ±1.05° in all.

Cause, from the filter output with the selection held (tt, wire 1, ±10° at the monitor's inputs): the edges at the gate's inputs am and bm move exactly with the skew, but the gate's delay from each input edge to its output changes by 0.5 to 1.4 ps as the time since the other input's last edge changes, so the XOR pulses widen 6.6% faster than the skew. The same held, within 1%, with the gate rebuilt as pass gates and no floating stack node, so the stack nodes are not the cause; the gate's delays follow the tail of the other input, driven by 1-fin stages. The offset is the complement inverter's delay, which only the 011 reading carries.

Fix, in part: 3-fin second-level selectors (ta2, tc0, tc1) and 4-fin complement inverters. The same held-selection runs give a gain of 4.1% over 4/T (was 5.4%) and an offset of +0.21° (was −0.52°), so the error before quantization is at most 0.62° at ±10° (was 1.06°).

With these, the monitor bench at tt, wire 1 (commit 36b4b12) meets the row at 1.27°, seed 2 at +10°; its nominal cases read −0.56°, −0.28°, +0.34°, +0.61° and +0.89° off at −10°, −5°, 0°, +5° and +10°. Mismatch moves the gain by a few percent (seed 2 reads ±11.25° at ±10°), so the margin is 0.23°. Left open: the remaining 4% of gain.
Outside sign-off, the bench's nominal cases alone (`bench/monitor.py --no-seeds`, wire 1) read at most 1.24° off at ss (+10°) and 0.62° at ff (+5°); the seeds were not run there, and at ss they may take the row past 1.5°.
