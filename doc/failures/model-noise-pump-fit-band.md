# model: pump noise fit fails under the half-mirror fault

The clean-clone sign-off run of commit bd927e8 passed every model bench run, but under the bandwidth_low fault (the pump's unit mirror with half its fins) the model bench at ss, wire = 2 stopped after printing its bandwidth: the pump's noise density did not fit a white floor plus flicker within 25% (27%), so the fault's run gave no value and the fault was not counted as caught.

Cause: from 1 kHz to 10 MHz the pump's density fits W + K/f within 1% at every corner, with and without the fault. Above about 30 MHz it rises through the pump's parasitic feed-through, by 37% in power at 100 MHz at ss, which W + K/f cannot follow; the misfit was already 14 to 16% at ss without the fault.

Fix: the pump's density is fitted from 1 kHz to 10 MHz. The loop low-passes pump noise above its bandwidth of 15 to 30 MHz, so the part left out moves the jitter by far less than the pump's 2% share. W and K move by less than 3% at every corner of that run.
