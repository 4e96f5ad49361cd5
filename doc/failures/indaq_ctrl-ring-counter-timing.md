# indaq_ctrl: ring-clock counters too slow for the 0.33 ns counter clocks

The first flow run (`make flow`, CORNERS = slow fast, 5% derate, clk and clkq at 330 ps) missed setup by 0.35 ns at the slow corner, on 55 endpoints, all in ring_count and clk_watch. The fast corner met by 5 ps.

Cause: each ring counter is a 10-bit saturating binary counter. The flow maps its increment to a ripple of nine half adders, 43 ps each at the slow Liberty, behind the kit's only flip-flop with an asynchronous reset (DFFASRHQNx1, about 100 ps from clock to output). The watchdog's 6-bit counter and terminal-count compare missed by 60 ps in the same way. `make rtl` synthesises at the typical Liberty with no clock, so it could not show this.

A second fault sat in the flow configuration: the flow reads ABC's delay target from the SDC's first -period, which is a Tcl variable here, so ABC ran with no target until config.mk set ABC_CLOCK_PERIOD_IN_PS.

Attempt 1, not kept (commit 4628ab1 on its own branch): ring_count kept its count in two-bit segments, each taking the carry of the one below from a register one edge later, so that no path was longer than a two-bit increment; clk_watch counted in two-bit segments with a registered all-ones flag for each, registered its Gray code from the count and registered the reference edge and the terminal count. The flow then met every row: worst setup slack 21.5 ps (slow corner, clk), worst hold slack 9.0 ps (fast corner, ref_clk), no route violations, 467 µm² of placed cells, 25.9 CPU minutes. But the segmented count settles four clk edges after the window falls, seven clk periods in all, so freq_count had to drain six reference cycles instead of three before the sum, and the eight counts of calibration grew by 24 reference cycles: the model bench at tt, wire = 1 then read lock_us 1.53 against at most 1.5 (met at 1.45 before). The change was therefore not kept, and the logic on the main line is the binary counter that misses setup.

Open: a count whose pending carries the reference domain adds itself at the sum (carry-save), so that the drain stays at three cycles, or a calibration sequence that hides the drain behind the next count's settle.
