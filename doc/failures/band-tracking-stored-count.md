# band tracking: a count kept from calibration misleads the step after drift

The tracking rule compares the next code's count at mid control with the present band's. If the logic keeps the present band's count from calibration, that count is stale. By the time vctrl reaches a threshold the ring has drifted, and at fixed vctrl it has drifted by about as much as it took to carry vctrl from its lock point to the threshold. That is more than one band step (4 to 5%). Drifting faster, the next slower code still counts above the stale figure, so the rule skips it or finds no slower code within three. Drifting slower, it skips one or more faster codes.
The ring drift study (``make ring-drift``, schematic, wire = 1) ran both rules from the kept band at each other extreme. With the present band counted again before the step, every target and envelope case at tt ends inside the window, at +50 mV or more. With the count kept from calibration, 21 cases at tt find no band and stay outside, down to −115 mV, and others jump two or three bands in one step. The full figures, at every process and both wire loads, are in the ring drift note.
The study applies the rule at the other extreme, so the stale count there carries the whole move. In the loop the trip comes on the way, with less drift behind it. From a lock point at mid control, though, a trip at 0.25 V needs about 0.1 V × 0.7 per volt, 7% of drift, which is still more than a step.
Fix, for the rule in the logic: count the present band again at mid control, in the same open-loop hold, before counting the candidates. The tracking column of ``scripts/ring_drift.py`` is this rule, and the stored column is the rule with the count kept from calibration.
