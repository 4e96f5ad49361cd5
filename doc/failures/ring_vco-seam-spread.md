# ring_vco: seam between the current ranges moves with the corner

Band 16 over band 15 at vctrl 0.20 V is 0.89 to 0.92 at ss and 1.08 to 1.11 at ff (wires 1 and 2), so no sizing holds the seam within 8% both ways.
Cause: at ss the switches limit the stage delay more at the high current of band 16 than at the low current of band 15; at ff the unscaled device capacitance is a larger share of the smallest band's node (cscale 0.8), so the capacitor span shrinks.
Wider switches move the ff end up, and larger ideal capacitors with more current move the ss end down; both were tried.
Fix: the low-range diode copy has 15 fins against 16, which centres the seam. At ss the seam steps back and bands 15 and 16 overlap by 32 to 35%; at ff it steps forward and they overlap by 18 to 21%, the smallest overlap at that corner.
The band search stays valid: both halves are monotonic, and the first decision at band 16 is right either way.
Runs: ring bench at ss and ff, wires 1 and 2.
