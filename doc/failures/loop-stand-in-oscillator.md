# loop: XSPICE oscillator as the stand-in ring

The first stand-in ring was the XSPICE square model, whose control input sets the frequency.
It measured correctly at fixed control, but in the closed loop at tt (wire 1) ngspice stopped at 23.2 ns with "timestep too small" once vctrl moved: the model schedules its next edge from the frequency at the last one.
Fix: the stand-in integrates its frequency as a current into 1 nF, a phase in cycles, and gives ro as a soft square of -cos of that phase. The current is held at zero in the operating point, where source stepping would otherwise charge the phase node to about 1e9 V.
