# quad: settling check tripped by the ring's own period wobble

Each seed run starts from the nominal chain's state three ring periods before a clk rise and measures two clk cycles; the bench first required the two cycles to agree within 0.1 degrees of error and 0.1% of duty.
`signoff sim signoff/indaq.toml quad --corner tt` (wire 1) stopped with seed 5's falling-edge error moving by 0.102 degrees from one cycle to the next.
Cause: the nominal ring's period wobbles between 155.7 and 155.9 ps from cycle to cycle, and the clk period between 623.3 and 623.5 ps, so every per-cycle error moves by up to about 0.1 degrees with no mismatch at all. A run of seed 28 over six clk cycles showed falling-edge errors of 0.26, 0.37, 0.28, 0.29, 0.37 and 0.26 degrees, with no trend, so the first measured cycle was already settled.
Fix: the check now allows 0.3 degrees, three times the wobble, and still 0.1% of duty. The same run then gave an error of 0.703 degrees and duty cycles from 49.84 to 50.22%.
