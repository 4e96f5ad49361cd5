# quad_monitor: input load that follows the select

Each clock drives the data gates of two tristate stages beside its complement inverter. An enabled tristate couples the full output swing back through the data device's gate-drain capacitance, a disabled one does not, so the load on clk and clkq changed with sel.
With 2-fin tristates the rising-edge charge at tt, wire 1, with ideal 20 ps edges at 1.6 GHz, gave 0.845 fF on clk and 0.806 fF on clkq for sel = 000, a 4.9% difference, at the limit of 5%.
Fix: 1-fin tristates at both mux levels. The same run gives 0.576 to 0.615 fF on either input over all eight sel codes and with en low; clk and clkq differ by at most 3.4% in any state.

Since then the first-level selectors are 4 fins, to halve their mismatch (quad_monitor: filter load, selector mismatch and comparator level under mismatch). Clk and clkq still differ by at most 3.5% in any state, and with the 100 fF of fb_div and its dummy on each, sel moves their edges by under 0.01 ps.
