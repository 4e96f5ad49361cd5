# quad_monitor: drop on the reference's switched ground

The reference ladder's code inverters and its lower offset resistor return to a ground switched by en, so that no current flows while en is low. With a 4-fin switch and 1-fin inverters, the switched ground sat 4.3 mV above vss at code 0 and 5.8 mV at code 63, which bent the transfer by 1.4 LSB over the range.
The run was a dc sweep of all 64 codes at tt, 0.70 V, 25 °C, wire 1.
Fix: a 12-fin switch and 2-fin code inverters. The same sweep gives 1.4 to 1.9 mV on the switched ground, an error from the ideal taps of 0.06 to 0.62 LSB and a step error within ±0.09 LSB.
