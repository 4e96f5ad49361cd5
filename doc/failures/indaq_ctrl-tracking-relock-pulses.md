# indaq_ctrl: vctrl below 0.20 V in the pump pulses of a relock after a tracking step

A tracking step counts with the loop open and vctrl held at 0.5 × vdd, then closes the loop there with the new band and pump code. In the logic bench's drift case (a working state before commit 6b6845e, whose check then took vctrl in every closed-loop cycle; 300 MHz, 12,000 reference cycles each way, tt parameter file) vctrl, sampled 20 ps before each reference edge, read 0.130 to 0.147 V for five cycles right after the loop closed (cycles 9129 to 9133, band 10 at a drift of +8.3%, vdd 0.718 V), then rose into the window, and lock returned 320 cycles after it dropped.

Cause: the loop closes at whatever phase fb has then, up to half a reference period from ref. While the pfd's dn pulse is on, vctrl on C2 sits up to Icp × R (0.4 V at 27 µA and 15 kΩ) below C1, with R × C2 = 1.9 ns, and a dn pulse lasts until the ref edge, so a sample just before that edge falls inside it. C1, which holds the loop's operating point, stayed above 0.233 V in the same run. The cold start closes the loop the same way.

Attempt: the pfd released on the falling edge of ref_clk instead of the rising edge, so that its first comparison lies within half a period of the true phase error. The samples of the same run came out the same to 0.1 mV, and the 400 MHz cold start at tt moved from 435 to 419 reference cycles, which the model bench's cold start must not do; the change was taken out.

Resolution: the drift case checks C1 in every closed-loop cycle and vctrl in every closed-loop cycle whose sample falls outside a pump pulse against 0.20 V to vdd − 0.20 V, and prints the count and the range of the samples that fall inside a pump pulse. Keeping vctrl itself inside the window through a relock would need the loop to close at a known phase of fb, which the logic cannot see: fb_div has no reset and its state is not brought out. This part stays open.
