# band tracking: three codes do not reach past the seam from band 15 at ss

At ss band 16 runs 9 to 12% below band 15 at mid control, and band[3:0] steps the upper range by about 3 to 4%, so bands 16 to 19 all run slower than band 15. From band 15 a step to a faster band counts three codes, finds none beyond band 15 and holds the band. The first faster code is band 20 at ss, wires 1 and 2, and at ss, 0 °C; at ss, 0 °C with the passives at 0.8 it is band 20 at wire = 1 and band 19 at wire = 2. The plan's reach of three codes holds only for a seam of up to about two capacitor steps.
Where it matters: at the six corner points and at ss, 0 °C the band search keeps no band below 16 at ss. Band tracking then reaches band 15 in at most three steps from no kept band (``make band-cover``), so the rule is never asked to step up from band 15. At ss, 0 °C with the passives at 0.8 the search keeps bands 3 to 13, and the rule reaches band 15 in two upward steps from band 13. That crossing is the slowest of the specified temperature and supply, so a drift after calibration there only speeds the ring up; an upward step from band 15 would need a slower ring still, or a target above 6.4 GHz.
Fix, for the rule in the logic: count up to five codes a step. ``scripts/band_cover.py --reach 5`` covers every table above, including the crossing. A reach of three stays correct at the six corner points.
Runs: model bench tables at ss, wires 1 and 2, with the crossings that its own rows run at ss (signoff sim, cells of commit a28db12, schematic), checked with scripts/band_cover.py at commit e99200e.
