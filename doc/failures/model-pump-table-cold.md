# model bench: pump table has no operating point at ss and 0 °C

At the crossing of slow process and cold (ss models, 0.665 V, 0 °C, rscale = cscale = 1.2, wire 1) the model bench did not finish: its pump table deck, which sweeps the control voltage through six pumps (up and dn at icp 0, 16 and 31), each with its own bias, found no operating point, and the sign-off tool stopped the command at its 10-minute time-out. At ss, tt and ff the same deck takes 5 to 13 s.

Cause: the deck skips gmin stepping, because the pump's dummy switches (drain on source) leave it singular, and relies on source stepping. At ss and 0 °C source stepping failed on the six pumps together and ngspice fell back to a transient operating point, which ran for minutes. Each pump alone, and any two of them, found the operating point by source stepping in 79 to 182 iterations; three together did not, whichever three held the dn pump at icp 0. More iterations (itl1 = 1000), fixed source steps (20, 100) and the KLU solver did not help.

Fix in the bench: each pump runs in a deck of its own with the same sweep, and the table is put together from the six. The circuits are independent, so nothing else changes. The model bench then ran to its end at that crossing in 2.4 CPU minutes.

Run: `signoff sim signoff/indaq.toml model --corner ss --at wire=1 --at temp=0` (outside CI, through `make crossings`).
