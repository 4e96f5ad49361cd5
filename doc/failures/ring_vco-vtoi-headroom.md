# ring_vco: V-to-I nfet in triode at the top of the window

With a 6-fin stacked pfet diode the diode dropped 0.43 V at 42 µA, so pb sat at 0.27 V while the V-to-I nfet's source followed vctrl up to 0.20 V.
The nfet left saturation above vctrl of about 0.35 V and the tuning curve flattened (13% over the window at tt for 17% more reference current).
Cause: a stacked slvt pfet carries about 3 µA a fin at 0.3 V, so the diode ran at high current density.
Fix: 16-fin diode halves (vsg about 0.3 V, pb near 0.4 V) and a 16-fin enable nfet, which drops under 20 mV.
Run: operating point at tt, band 0 and 31, vctrl 0.2 and 0.5 V.
