# ring_vco: kept band leaves the vctrl window after drift

A band kept at 0 °C and 0.665 V needs vctrl below 0.20 V at 105 °C and 0.735 V, and a band kept at 105 °C and 0.735 V needs vctrl above vdd − 0.20 V at 0 °C and 0.665 V.
The drift run (scripts/ring_drift.py, schematic ring_vco with quad_div load, wire 1) gives a worst margin of −69 mV at ss for 6.4 GHz (band 30), −56 mV at tt, and +24 mV at ff; with the worst placement of the target in its band, −153 mV at ss.
Cause: the ring runs 9.3 to 11.0% faster at ss when temperature and supply rise together (3.2 to 5.7% from temperature, 4.8 to 6.3% from supply, at fixed vctrl), while each band spans 17.3 to 26.4% over the window and calibration can leave the target up to half a band step plus the count error from the band's mid point.
Every ring and loop bench picks its band at the corner it runs, so none of them showed it.
Fix, proposed and not built: band tracking while locked, one band at a time, from a comparison of vctrl with 0.375 and 0.625 × vdd through the monitor's comparator; the alternative of a band span of 2·drift + step + 2·count error (30% at ss) needs about 1.0 per volt of Kvco/f and a lower current floor. See doc/ring_drift.rst.
