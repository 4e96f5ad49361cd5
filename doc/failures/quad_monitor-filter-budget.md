# quad_monitor: low-pass settling against ripple

A two-section RC low-pass cannot meet both halves of its budget. For two real poles the attenuation at a frequency is at most the square of the frequency times the larger time constant, and the settling time grows with that time constant.
Settling to a quarter LSB from a 128 LSB step in 25 ns allows poles near 1.6 and 3.6 ns (R1 20 kΩ, C1 120 fF, R2 120 kΩ, C2 20 fF). The linear transfer of these values gives 24.6 ns for that step, a ripple of 0.24 LSB peak to peak (0.12 LSB peak) on the XOR readings, whose pulses repeat at 2.4 GHz with a 1.2 GHz clock, and 0.96 LSB peak to peak on the clk-alone duty reading at 1.2 GHz.
Holding 0.1 LSB on the 1.2 GHz duty reading needs poles near 5.4 ns, which settle in about 40 ns.

Fix: a third section, R1 20 kΩ, C1 70 fF, R2 50 kΩ, C2 15 fF, R3 80 kΩ, C3 25 fF, chosen by a search over the linear transfer with 4 kΩ of gate output resistance, R1 held at 20 kΩ so that the filtered mean follows the duty rather than the gate's drive. The passives spread ±20% with the corners, so ripple is taken at ff (0.8 × R and C) and settling at ss (1.2 × R and C):

| Corner | 64 LSB step to ¼ LSB | Ripple, clk alone at 1.6 GHz | at 1.2 GHz |
|---|---|---|---|
| tt | 29 ns | 0.03 LSB | 0.07 LSB |
| ss | 42 ns | 0.01 LSB | 0.03 LSB |
| ff | 19 ns | 0.11 LSB | 0.24 LSB |

The largest step between quadrature readings is 64 LSB (the ±22° range), so mon_seq now settles 17 reference cycles for every reading, 42.5 ns at 400 MHz, in place of 10 (gate) and 16 (duty). Left open: the budget's 25 ns is met at ff only; with passives that spread ±20% no three-section RC holds 0.1 LSB of ripple at ff and settles in 25 ns at ss.

Second fix: mon_seq settles 24 reference cycles after each select change (60 ns at 400 MHz, 80 ns at 300 MHz) in place of 17, and the cell stays as it is. At 17 cycles a 64 LSB step had 42.5 ns against 42 ns with the passives 20% high, and the self-test's 128 LSB step onto clk alone did not settle. `make monitor-settle` (bench/monitor_settle.py, commit 960c360) steps sel between 110 and 111 on the schematic, so the gate's buffer drives the filter as in every reading, and measures the slowest of 40.8 ns for a 64 LSB step and 45.6 ns for a 128 LSB step, both at ss, wire 2. A reading now takes 54 cycles, and the split monitor bench took 3.81 CPU minutes at tt, wire 1. The budget's 25 ns and 0.1 LSB of ripple at ff stay missed and stand in the pending list as the monitor filter budget.
