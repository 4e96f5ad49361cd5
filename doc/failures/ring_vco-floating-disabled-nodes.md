# ring_vco: operating point lost with the ring disabled

With only a3 held high while en is low, a1, a2 and nb were set by leakage (a2 between 0.43 and 0.64 V).
The transient operating point then failed at ff for band 10 at vctrl 0.20 and 0.24 V ("timestep too small"), and the disabled state was not defined.
Fix: a local enable inverter drives a 3-fin nfet that holds a1 low and a 2-fin nfet that holds nb at vss; a 4-fin pfet holds a2 high beside the one on a3.
All three nodes now sit within 2 mV of a rail at every corner, and the ring starts with a3 falling when en rises.
Run: auxiliary deck at ff, wire 1, band 10, vctrl sweep from 0.2 to 0.535 V.
