# loop_filter: precharge too slow at ss

The first precharge put each ladder tap onto the C1 node through three series switches of 48 to 64 fins, from a 1.2 kΩ ladder. After a 0.4 × vdd step it was still 2 mV from the tap at tt and 13 mV at ss (105 °C, cscale 1.2) after 20 ns, against 1 mV. The source resistance was about 1.1 kΩ at ss, twice the budget, and most of it was the series switches.

The fix decodes pre and pre_sel into one gate signal per tap, so each tap has a single transmission gate of 96 + 96 fins, and lowers the ladder to about 850 Ω. The ladder's head and foot switches are rvt, which cut the leakage into C1 at ss and 105 °C from 85 nA to 23 nA, and their on-resistance is counted in the end resistors so that the taps sit at 0.30, 0.50 and 0.70 of vdd at tt. Runs: the precharge deck written for this check outside the project at tt, ss (0 and 105 °C) and ff, wire 1, schematic; the worst case left is 0.93 mV after the 0.3 to 0.7 × vdd step at ss and 105 °C.
