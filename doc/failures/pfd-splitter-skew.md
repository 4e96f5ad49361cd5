# pfd: reset pulse 107 ps at ss

With the SETN clear in place, the overlap of up and dn was 74.2 ps at tt and 107.0 ps at ss (PFD bench, ref and fb in phase, 2 fF per output, schematic, wire 1).
Cause: the first inverter of each output splitter had 2 n and 2 p fins. Its rising output, which ends the pulse, was slower than its falling output, which starts it, and this lengthened the pulse seen at up and dn by about 9 ps at tt beyond the width at the flip-flop outputs.
Fix: that inverter has 2 n and 4 p fins, so the pulse at the outputs is close to the pulse at QN. The same bench gives 62.6 ps at tt, 89.7 ps at ss, 46.1 ps at ff, 84.0 ps at ss and 0 °C and 59.1 ps at ff, 105 °C and 0.665 V.
