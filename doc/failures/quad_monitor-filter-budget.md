# quad_monitor: low-pass settling against ripple

A two-section RC low-pass cannot meet both halves of its budget. For two real poles the attenuation at a frequency is at most the square of the frequency times the larger time constant, and the settling time grows with that time constant.
Settling to a quarter LSB from a 128 LSB step in 25 ns allows poles near 1.6 and 3.6 ns (R1 20 kΩ, C1 120 fF, R2 120 kΩ, C2 20 fF). The linear transfer of these values gives 24.6 ns for that step, a ripple of 0.24 LSB peak to peak (0.12 LSB peak) on the XOR readings, whose pulses repeat at 2.4 GHz with a 1.2 GHz clock, and 0.96 LSB peak to peak on the clk-alone duty reading at 1.2 GHz.
Holding 0.1 LSB on the 1.2 GHz duty reading needs poles near 5.4 ns, which settle in about 40 ns.
Not fixed: the values favour settling. A third section, or a longer settling allowance for the duty readings, would meet both.
