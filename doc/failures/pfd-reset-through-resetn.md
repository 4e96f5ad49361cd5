# pfd: reset pulse too long with D tied high

The first PFD tied D high and cleared both flip-flops through RESETN from a NOR2 of the two QN outputs. The overlap of up and dn was 130 ps at tt with 2 fF per output (PFD bench in the design run folder, schematic, wire 1), against at most 100 ps at every corner.
Cause: the kit DFFASRHQNx1 takes 63 ps from RESETN to QN at tt and 88 ps at ss (105 °C) with a light load, so the loop of detector, gate and reset was about 100 ps at tt before any added delay, and about 1.4 times that at ss.
Fix: D is tied low and the flip-flops are cleared through SETN, which reaches QN in 33 ps at tt and 47 ps at ss. QN is then the active-high output; the clear is one AOI21 stage, and the pulse is 62.6 ps at tt, 89.7 ps at ss and 46.1 ps at ff.
