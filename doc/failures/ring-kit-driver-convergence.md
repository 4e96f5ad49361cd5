# ring: steps fell to femtoseconds with kit buffers on the controls

The ring bench with band[4:0] and en driven through BUFx2_ASAP7_75t_R did not reach 0.3 ns in 60 s at tt: after en rose, steps fell to about 1 fs at 24 Newton iterations a point. In a deck of the buffers alone, two ran and five did not.
Cause: trap rings at about 10 µV in the parasitic network of each quiet buffer from the zero start (uic), and their branch currents never settle to the default abstol of 1 pA, as in the loop note on quiet sources.
Fix: abstol = 1e-10 in the ring bench, which then ran band 16 at tt in 13 s of analysis. The bench drives the controls through INVx1_ASAP7_75t_R from their complements instead, since six buffers made each run half as long again; with inverters, abstol moves band 16 at tt by 0.001%.
Run: the deck that signoff sim ring writes at tt, wire 1, cut to its first 0.3 ns.
