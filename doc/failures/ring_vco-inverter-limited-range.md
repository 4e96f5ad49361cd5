# ring_vco: band[4] gave 1.4 times the frequency for 2.2 times the current

The first ring had 24-fin pfet and 16-fin nfet switches under 128- and 96-fin starving devices.
Doubling the starving current with band[4] raised band 16 over band 0 only 1.43 times at tt, so the two current ranges left a 35% gap at the seam.
Cause: at mid swing the switches passed less than the starving current, so the stage delay was set by the switch drive of a slow input edge, not by the starving current.
Fix: 64-fin pfet and 48-fin nfet switches (slvt); the range ratio rose to 1.7 and the low-range diode copy was sized for the rest.
Run: exploration deck at tt, wire 1, bands 0, 15, 16 and 31 at vctrl 0.2 V.
