# loop: operating point of the closed-loop deck

Two failures came from the operating point that starts each transient.
With the stand-in cells, Newton failed and dynamic gmin stepping found a point without the .ic preset: vctrl started at 0.338 V for a preset of 0.376 V, the ring ran slow until the loop closed, and the initial step grew from 100 to 240 ps.
With the transistor quad_div (tt, wire 1, ring measurement deck) no point was found at all, since with ro low the output node of each TSPC stage floats; the whole transistor deck with en high and rshunt = 1e12 failed the same way.
Fix: every deck of the bench starts its transient with uic, from zero, with only vctrl and the loop filter's C1 node preset by .ic; en rises at 50 ps. The bench fails when vctrl has moved more than 2 mV from the preset by the time the loop closes.
