# indaq_ctrl: ring-clock counters too slow for the 0.33 ns counter clocks

The first flow run (`make flow`, CORNERS = slow fast, 5% derate, clk and clkq at 330 ps) missed setup by 0.35 ns at the slow corner, on 55 endpoints, all in ring_count and clk_watch. The fast corner met by 5 ps.
Cause: each ring counter was a 10-bit saturating binary counter. The flow maps its increment to a ripple of nine half adders, 43 ps each at the slow Liberty, behind the kit's only flip-flop with an asynchronous reset (DFFASRHQNx1, about 100 ps from clock to output). The watchdog's 6-bit counter and terminal-count compare missed by 60 ps in the same way. `make rtl` synthesises at the typical Liberty with no clock, so it could not show this.
Fix: ring_count keeps its count in two-bit segments, each taking the carry of the one below from a register one edge later. No path is then longer than a two-bit increment, and the count settles four edges after the synchronised window falls, so freq_count drains six reference cycles instead of three before the sum. clk_watch counts in two-bit segments with a registered all-ones flag for each (seg_step), registers its Gray code from the count, and registers the reference edge and the watchdog's terminal count. A second fault sat in the flow configuration: the flow reads ABC's delay target from the SDC's first -period, which is a Tcl variable here, so ABC ran with no target until config.mk set ABC_CLOCK_PERIOD_IN_PS.
