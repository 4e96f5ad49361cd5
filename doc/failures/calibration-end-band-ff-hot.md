# Calibration: band 0 set cal_fail at 4.8 GHz at ff, 105 °C

At ff, 105 °C, 0.735 V band 0 runs 5.6% above 4.8 GHz at 0.5 × vdd, so its band count reads about 270 against 256, 14 counts off. The band search keeps the count nearer 256 and sets cal_fail beyond 15 counts, so a count error of +2 or more set cal_fail for 4.80 to 4.84 GHz, although band 0 reaches 4.8 GHz at 0.29 V, inside the window (rtl/band_search.sv in Icarus on the printed tables of `make ring-drift` at commit 062c902, wires 1 and 2, schematic).

Cause: the 6% rule judges every band at mid control. For a band inside the range a count that far off means a gap between bands, but at band 0 or band 31 there is no neighbour to take, and the band's own half window may still reach the target.

Fix (commit c34419d): when the kept band is band 0 with a count above 256, or band 31 with a count below it, ctrl_seq goes on to the gain step instead of FAIL, and the gain step's tap count decides. The lower tap is 0.3 × vdd, so band 0 is kept when its 64-cycle count there is at most 1024, that is when the loop will lock between 0.3 × vdd and mid control; otherwise cal_fail is set as before. Calibration keeps its length. The ideal-clock bench (`make rtl`) has band 0 at 8% above 4.8 GHz with a Kvco/f of 0.6 per volt, kept and locked, and at 12% above, where the lower tap does not reach, with cal_fail. band_cover.py's search check still reports band_search's own flag at that extreme; it does not judge the sequencer.
