# monitor bench: run B stalls near mon_seq's output edges

Run B of the split monitor bench (the slow part under mon_seq through d_cosim) needs steps far longer than the full bench's 4 ps to fit its budget. With a largest step of 25 to 100 ps every form of the deck stopped with "Timestep too small" and no node named, 20 to 80 ps after an edge of one of mon_seq's outputs, which reach the deck through d_cosim's 1 ns output delay and the bridges' 20 ps ramps: after a strobe rise at tt, wire 1 (52.03 ns), 77 ps after one at ss, as en rose and after code changes. itl4 = 100, gear, rshunt = 1e12, 50 ps bridge ramps and xtrtol = 7 all stalled at the same points; a largest step of 6 ps ran, but at about 80,000 steps a case.

Fix: a pacing source (a PWL into 1 kΩ, nothing else on its net) puts breakpoints around each edge at which mon_seq changes an output, from the RTL's timing: every 5 ps from 10 ps before to 100 ps after each strobe rise, every 10 ps from 10 ps before to 50 ps after the others, each 0.37 ps off the picosecond grid of the bridges' events. Between them the step may reach 100 ps. xtrtol is 3, as in the full bench. At ff, wire 1, knots every 10 ps after a strobe rise still stalled 45 ps after it in six of twelve cases (xtrtol = 7) and five (xtrtol = 3); with 5 ps none did. A run B that stalls all the same runs once more with knots every 2.5 ps after a strobe rise and 5 ps after the others, its first log kept beside it.

With the buffered gate and the 8-fin latch of the third monitor attempt, run B stalled after a strobe rise at ss in two of twelve cases at wire = 1 and four at wire = 2 (`signoff sim` at ss, run A at 2 ps), and each rerun cost a whole run B. The denser knots (every 2.5 ps from 40 ps before to 200 ps after a strobe rise, every 5 ps from 40 ps before to 120 ps after the others) are now the first attempt, and the rerun takes knots every 1.25 ps after a strobe rise and 2.5 ps after the others.

Run A stalled at ff, wire 1 on clk_buf's first inverter (xci.b1, 0.33 ns into seed 1 at +10°, sel 000), as the full bench does at ff; it runs once more with a finer largest step (now 1.25 ps, the first attempt being 2 ps).
