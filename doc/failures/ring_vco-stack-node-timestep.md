# ring_vco: bench run stopped at a starving stack node

The ring bench at ff, wire 1, stopped in the first run with "timestep too small" at xring.pm1, the node between the two stacked starving pfets, at 0.9 ns.
The run used a 4 ps maximum step; the same run passes at 3 ps and 2 ps.
Cause: the node between two 128-fin devices has almost no capacitance of its own, and long steps make Newton fail where the upper device's drain-source voltage crosses zero.
Fix: the bench caps the maximum step at 2.5 ps and uses one sixtieth of the expected period below that.
Run: signoff sim ring at ff, wire 1.
