# loop: ring measurement stalls at ff, wire 1

In the clean-clone sign-off run of commit 2c7afe8 the loop bench stopped at ff, wire = 1 in its ring measurement (ring_fine: five ring points, the centre one with quad_div, both clk_buf, fb_div and the monitor as loads), 1.25 ns into the run, at the inner node of a starving stack of the first ring point (xr0.nm2). The same deck had run at every corner before; the monitor's stronger input stage of its third attempt changed the deck's step sequence, and the stall is numerical.

Cause: the ring measurement runs at the transistor runs' largest step of 3.1 ps, while the ring deck already notes that steps above 2.5 ps can stall at the starving stacks' inner nodes.

Fix: a ring measurement whose step collapses runs once more at a largest step of 2 ps, its first log kept beside it as NAME_trap.log and named in the bench's note, which does not quote ngspice. The same ring_fine deck at 2 ps ran past the point where it had stalled. The bench prints ring_fine_retries = 1 when the retry ran.

In the clean-clone sign-off run of commit 4332d7f the retried ring measurement ran, and then the late transistor run stalled 0.42 ns in, on clk, as the loop closed at ff, wire = 1. A transistor run whose step collapses now runs once more at a largest step of 2 ps in the same way (its first log kept as late_trap.log or early_trap.log); the same late deck at 2 ps ran past that point. The architecture's 3.1 ps stays the first attempt.

With both retries, `signoff sim signoff/indaq.toml loop --corner ff --at wire=1` at commit 47a8c3a ran the ring measurement and both transistor runs a second time at 2 ps and locked: settle_ns 127.5, phase_offset_ps −11.35, spur_dbc −55.87, power_mw 0.7109, model_error_pct 12.85, 26.6 CPU minutes against about 22 for a run without retries. Open: the first attempts at 3.1 ps are spent at ff, wire = 1 every time; a ring measurement at 2.5 ps or less from the start would save them, but the transistor runs' 3.1 ps is the architecture's.
